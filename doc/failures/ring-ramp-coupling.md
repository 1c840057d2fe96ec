# Ring: ramp wiring coupled to the trip node

## 1 Case

In the first drawn ring each cell's ramp carried 14.5 fF of wiring, 4.5 fF of it to the cell's own trip node, summed from the extracted netlist of `signoff extract signoff/nbm_ring.toml nbm_ring`. The trip node falls as the ramp crosses the trip point, so this coupling acts on the decision, and the wiring adds to CD.

## 2 Cause

The ramp and trip tracks were neighbours in the cell's channel, and the devices on ramp were spread over the width of the cell, with the capacitor's via at its right end.

## 3 Fix

The ramp track has a free track on each side and lies four tracks from the trip track, and the devices on ramp stand at the right end of the cell beside the capacitor's via. Each ramp now carries 11.64 to 11.74 fF of wiring, 2.0 fF of it to the trip node. The remaining wiring adds about 29% to the cell's cap_cmim, which lengthens the cell delay on the extracted ring (19.8 ns at typical against 12.96 ns on the schematic ring).

In the ring redrawn for the regenerative cell the ramp devices stand under the capacitor in the middle of the cell, and each ramp carries 6.53 to 6.72 fF of wiring, 0.68 fF of it to the trip node.
