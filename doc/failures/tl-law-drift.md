# nbm_tl: law error drifts more than 0.5% at 70 C

## 1 Case

The architecture, section 3, allows the law error IX·IY/IREF² − 1 to change by at most 0.5% over 1.08 to 1.32 V and 0 to 70 C at each process corner. The tl_dc design bench prints the change against 1.2 V and 27 C on the same process, where the trim is set. On the schematic (three corners, 1.08 and 1.32 V, 0 and 70 C, 16, 64 and 255 nA) the largest changes are the ones below.

| Corner | Largest rise | Where | Largest fall | Where |
|---|---|---|---|---|
| slow | +1.08% | 70 C, 1.32 V, 255 nA | −0.52% | 0 C, 1.08 V, 255 nA |
| typical | +1.40% | 70 C, 1.32 V, 255 nA | −0.59% | 0 C, 1.08 V, 255 nA |
| fast | +2.77% | 70 C, 1.32 V, 255 nA | −0.80% | 0 C, 1.08 V, 255 nA |

The first loop, run with the same deck outside the sign-off tool, changed by up to +1.46% at slow and +4.70% at fast.

## 2 Cause

The change is at 70 C and grows with IX, and three effects were found in decks with ideal servos that hold every drain at a fixed voltage (draft runs outside the sign-off tool).

MA is diode-connected, as the stacked loop requires, so its drain-source voltage is its own VSG, 0.12 V at fast 70 C. Its current then carries the factor 1 − exp(−VDS/UT) and the drain-induced shift of a device at low VDS. With MA's drain held at 0.4 V instead, the fast change at 16 nA fell from +1.4% to −0.05%.

The 252 um devices leak at their drains at 70 C. At fast 70 C an MY-sized device passes 80 pA of junction and gate-drain current at 0.1 V and 330 pA at 0.4 V, 0.2 to 0.8% of IY at 255 nA, and about a third of that at 27 C.

MX at 255 nA runs at an inversion coefficient of 0.024 at slow cold. With every drain held at 0.4 V the change at 255 nA was still −0.26% to +0.73% at slow and fast, against ±0.05% at 16 nA.

## 3 Attempts that failed

MA at W/L 28 with MB at W/L 672 raised MA's VSG and cut the fast change to between −0.75% and +2.2%, but doubled the gate area of MB to 378 um2 and left IY 3.4% off 20 us after EN at slow, 70 C and 16 nA. A longer MPB, which lowers y_drain, halved the law error at 16 nA (−2.8% to −1.4% at slow, 0 C, 1.08 V) but raised the fast error at 255 nA to +5.1% with the same change. Neither was kept.

## 4 Left open

The drift target is not met. Matching the drain voltage of MY to the VSG of MA, which would cancel the diode term, needs an active cascode on each IY copy. Smaller drain leakage needs shorter loop devices, whose drain-induced shift is larger. Both are left for the next step of the loop.
