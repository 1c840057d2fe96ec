# Ring: the first loop after the release ran fast on the drawn ring

## 1 Case

With the drawn ring extracted, its capacitor at 4.0 um and the release lines about VBT, the whole-circuit function bench at typical gave a last-loop cell delay 1.16% above the first loop's, against ±1% in the own row loop_delay_change (0.50% on the schematic ring). The loop periods from tap 0 to tap 0 changed by 0.2% only. Every cell from the third to the fifteenth ran about 0.18 ns faster in the first loop than in the second, while cells 15 and 0 ran alike in both.

## 2 Cause

A waiting cell's ramp starts its first turn where Mramp_reset leaves it at the release, and every later turn where Mclear leaves it once the next cell has fired. Both devices pull the ramp down a little as their gates fall, through their overlap and channel charge, and the drawn wiring adds 0.68 fF from NRST_B and from the next cell's tap to each ramp. Mramp_reset was half as wide as Mclear, so the first turn began higher and ran short. Cell 15, whose NEXT is the launch cell's tap, is cleared by Mclear in reset as in later loops, and cell 0 is the launch cell.

A copy of the ring bench, run for 0.75 us in ngspice outside the sign-off tool on the netlist of `signoff extract`, gave the change below from the first loop to the second over the same fifteen cells, at typical.

| Case | First loop (ns) | Second loop (ns) | Change |
|---|---|---|---|
| Mramp_reset 0.15 um | 18.043 | 18.204 | +0.89% |
| Mramp_reset 0.15 um, release lines' coupling to the cells' inner nodes removed | 17.211 | 17.741 | +3.08% |
| Mramp_reset 0.15 um, release lines' coupling to VBT removed | 18.100 | 18.237 | +0.76% |
| Mramp_reset 0.3 um, as Mclear | 18.165 | 18.255 | +0.49% |
| Mramp_reset 0.5 um | 18.235 | 18.325 | +0.49% |

## 3 Fix

Mramp_reset is now 0.3 um wide, the size of Mclear, in the schematic and the layout. A wider device gave no further gain and a slower cell, so the rest of the change has another cause, which the schematic ring shows as well. The whole-circuit function bench at typical, run with `signoff sim signoff/nunbiasmeter.toml function --corner typical` on the extracted ring, then gave a change of 0.76% and a code of 132 at 128 nA and the mid word.
