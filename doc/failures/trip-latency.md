# Trip stage: latency on the fast cell ramp

The first trip stage (an NMOS Mtrip, w=1u l=2u, against one 98 nA bias unit) tripped at 0.21 V on the slow neuron ramp (neuron bench, typical, IY = 78.125 nA) but at 0.34 V on the cell ramp of about 19 mV/ns (cell_delay, typical), both measured where the trip node crosses half the supply. Above the static trip point the current of Mtrip grows by e only every n·UT divided by the ramp slope, and the 98 nA load must first swing the trip node's few femtofarads, so the cell ramp overshot by about 0.13 V.

The trip stage is now Mtrip w=2u l=1u against a load of w=1.5u l=1u on VBP, about 2 uA, in the neuron and the cells alike. The cells' trip node carries only Mtrip, the load, one switch gate and a small tap inverter, and the hold device that keeps a fired ramp high is driven from TAP. Because the cell's switch opens on the trip node and the source's charge cancels on SRC, the cell delay is CD·vopen/IC, and t0 is the time that the ramp needs to climb from the static trip point to vopen.

The figures come from the cell_delay bench on the schematic. Its static trip point is taken from a second cell ramped by an ideal 20 nA, near the neuron's slope.

| Corner | td (ns) | tramp (ns) | t0 (ns) | vopen (V) | static trip (V) |
|---|---|---|---|---|---|
| typical | 12.89 | 11.44 | 1.44 | 0.2575 | 0.2287 |
| fast | 9.34 | 6.51 | 2.82 | 0.2113 | 0.1474 |

The neuron trips at 0.2303 V (neuron bench, typical, IY = 78.125 nA), within 2 mV of the cell's static trip point, so the static trip voltages match. The overshoot of about 29 mV at typical and 64 mV at fast is not fixed. t0 misses the architecture's 0.4 ns at every corner run, and the slow corner gave no static trip point because the slow-ramp cell did not trip within 2.5 us (cell_delay, slow). Raising the load further costs power, and the trip node's charge at about 2 uA limits t0 to roughly 1 ns, so a preamplifier or a smaller trip-node swing is needed.

The larger load also raises the neuron's supply current while its ramp crosses. The neuron bench at typical (IY = 78.125 nA) shows a crowbar of 6.1 uA, above the 5 uA of the architecture.

After two devices were added that hold a cleared cell's trip node high in reset (doc/failures/cell-standby-crowbar.md), the same bench printed t0 = 1.64 ns at typical and 3.07 ns at fast (doc/records/cell_delay_corners.txt).

The overshoot was removed by a new trip stage rather than a stronger load. The trip device Mtrip (two fingers of 0.25 by 0.3 um) sets VTR at about 0.42 V with a gate under 2 fF, 4% of CD. Its load runs from its own bias line VBT and is cut through Mcut as TAP rises, so the decision regenerates once the ramp crosses VTR and a decided cell draws no load current. The neuron uses the same trip devices at the same current density. The cell_delay design bench and the own rows cell_ratio_drift and cell_ratio_supply now keep VTR/VOPEN and its change over supply and temperature in view (doc/records/cell_delay_corners.txt and cell_delay_supply.txt).
