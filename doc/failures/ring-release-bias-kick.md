# Ring: the drawn release line kicked the trip-load bias

## 1 Case

The whole-circuit function bench was run at typical with the drawn ring extracted in place of the schematic ring. The code at 128 nA and the mid word fell from 132 to 101, and the last loop's cell delay ran 2.55% longer than the first, against ±1% in the own row loop_delay_change (0.50% on the schematic ring). A copy of the ring bench, run for 2.2 us in ngspice outside the sign-off tool on the netlist of `signoff extract`, gave the figures below at typical. Each loop's period is given per cell, with VBT at the loop's start.

| Ring | Loop 1 (ns) | Loop 4 (ns) | VBT at loop 1 (V) | VBT at loop 5 (V) |
|---|---|---|---|---|
| schematic, estimated wire loads | 18.322 | 18.320 | 0.6983 | 0.6984 |
| drawn, NRST beside VBT, 4.9 um capacitor | 23.755 | 24.009 | 0.7113 | 0.7005 |
| drawn, NRST and NRST_B about VBT, 4.2 um capacitor | 19.435 | 19.460 | 0.7001 | 0.6990 |
| drawn, NRST and NRST_B about VBT, 4.0 um capacitor | 18.221 | 18.245 | 0.7002 | 0.6991 |

## 2 Cause

Two effects add up. The drawn wiring loads each cell, 6.5 fF on the ramp, 28 to 29 fF on each tap net against a 10 fF estimate, and 43 fF on SRC against 20 fF, so the cell ran 29% slower than the schematic cell. And the NRST trunk ran three tracks from the VBT trunk along both rows, which Magic's extraction gives 14.4 fF of coupling, while NRST_B, one track further, had 0.4 fF. The release raises NRST by the full supply, so it lifted VBT, which holds about 0.6 pF, by about 13 mV. VBT then relaxes over microseconds through the bias diode, and each loop's trip load grows a little stronger, so the cells slow down through the conversion.

## 3 Fix

The layout script now lays NRST below VBT and NRST_B above it, with one track between each and VBT. The extraction gives 24.5 fF from NRST and 22.8 fF from NRST_B, so the opposite edges of the two lines at the release leave a net charge of 1.7 fF times the supply on VBT, against 14 fF before. Another free track between NRST and VBT alone had cut the coupling by a quarter only, because the release lines run beside VBT over the whole ring. The cell's cap_cmim is now 4.0 by 4.0 um, 27 fF, in the schematic and the layout, so that the drawn cell with its wiring keeps the schematic ring's cell delay. The ring bench copy then gives 18.221 ns a cell in the first whole loop from tap 0 and 18.249 ns in the sixth, +0.15%, with VBT within 1.2 mV of its settled level. The whole-circuit function bench at typical then gave a code of 133 at 128 nA and the mid word, against 132 on the schematic ring, and the first loop still ran fast, as the failure note "Ring: the first loop after the release ran fast on the drawn ring" records.
