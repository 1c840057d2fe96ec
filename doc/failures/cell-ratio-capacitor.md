# Delay cell: VTR/VOPEN moves more at fast after the capacitor was re-centred

## 1 Case

The cell_ratio bench of the CI run of commit 4bcf49f, on the schematic cell with its 4.0 um capacitor, printed a change of VTR/VOPEN against 27 C and 1.2 V of +1.216% at fast, 70 C and 1.32 V and −1.149% at fast, 0 C and 1.08 V, against ±1.0%. Between the supply ends it printed 1.649% at fast and 0 C, 1.509% at fast and 70 C, 0.862% at typical and 0 C and 1.085% at typical and 70 C, against 0.8%. On the cell with the 4.9 um capacitor the same bench had given 0.741% for the change and 0.861% for the supply span at their worst points, both at fast. No CI run had measured the bench between the capacitor change for the drawn wiring (doc/design_review.rst, section 7) and this one.

## 2 Cause

Not traced. A likely cause, not measured, is that the smaller capacitor shortens the cell's ramp, so the trip stage's decision time and the switch's opening take a larger share of VOPEN, and both move with supply and temperature. The bench's cell leaves out the drawn ramp wiring, whose capacitance the 4.0 um capacitor replaces in the drawn ring.

## 3 Fix

None in the cell. Section 5 gives the cause that was later found in the bench's reading of VOPEN, and the corrected reading.

## 4 After the ramp-side switch was widened

Mswitch_trip was widened from 0.15 to 0.45 um to hold the whole circuit's code over the supply at slow, as the failure note "Whole circuit: the drawn ring's code moved 3 LSB over the supply at slow" records. The whole circuit's supply shift fell to 1 LSB at most at every corner, but the cell_ratio bench of the CI run of commit 79d8adc printed larger figures for both rows, given below.

| Corner  | Change, worst point          | Supply span at 0 C | Supply span at 70 C |
|---------|------------------------------|--------------------|---------------------|
| typical | +1.780% (70 C, 1.32 V)       | 1.616%             | 2.046%              |
| slow    | +1.023% (70 C, 1.32 V)       | 0.444%             | 1.149%              |
| fast    | +2.822% (70 C, 1.32 V)       | 2.974%             | 3.563%              |

At fast, 70 C and 1.32 V the bench reads VOPEN at 0.352 V, below VTR at 0.358 V, so its VOPEN is no longer the level at which the ramp stops charging. The hand-run supply decks of the drawn ring showed that the charge a cell takes in one cell delay follows the ramp's peak, which lies above the level at the tap's half rise. The bench reads VOPEN at that half rise. Both rows stood in signoff/pending with these figures until the bench's reading was corrected, as section 5 gives.

## 5 The rows read the ramp at the wrong edge

The architecture (section 1) defines VOPEN through the charge that a cell takes, CD·VOPEN = IC·tD, and the ring's delay follows that charge. The bench read VOPEN instead as the ramp where the tap rises through half the supply. That level stands for the charge only while the ramp stops at that edge. Hand-run copies of the bench's decks of the CI run of commit 79d8adc, with the ramp's peak added, show that the ramp goes on charging after the edge by an amount that moves with the process, the supply and the temperature. They gave the levels below. No such copies were run on the cell with the 0.15 um switch.

| Corner, point         | VTR      | Ramp at the tap's half rise | Ramp's peak | IC·tD     |
|-----------------------|----------|-----------------------------|-------------|-----------|
| fast, 27 C, 1.2 V     | 0.3691 V | 0.3738 V                    | 0.3854 V    | 10.654 fC |
| fast, 70 C, 1.08 V    | 0.3599 V | 0.3673 V                    | 0.3759 V    | 10.413 fC |
| fast, 70 C, 1.32 V    | 0.3575 V | 0.3522 V                    | 0.3728 V    | 10.396 fC |
| slow, 27 C, 1.2 V     | 0.4730 V | 0.4961 V                    | 0.4971 V    | 15.877 fC |
| slow, 0 C, 1.08 V     | 0.4792 V | 0.5041 V                    | 0.5041 V    | 16.030 fC |

At slow the peak lies within 1 mV of the level at the half rise, and at fast it lies 9 to 21 mV above it, so the half-rise reading moved the ratio by up to 2.8% that the charge does not carry. The whole circuit's code, which follows the charge, moved by at most 1 LSB over the supply at every corner in the same CI run.

The bench now scores the change of VTR/(IC·tD), which is the change of VTR/VOPEN on the cell's fixed CD. It prints the ramp at the half rise and the ramp's peak beside it, unscored. The limits are unchanged. The same cell then gives the figures below (`signoff sim signoff/nunbiasmeter.toml cell_ratio --corner C`, schematic cell).

| Corner  | Change, worst point      | Supply span at 0 C | Supply span at 70 C |
|---------|--------------------------|--------------------|---------------------|
| typical | −0.197% (0 C, 1.32 V)    | 0.301%             | 0.257%              |
| slow    | +0.346% (0 C, 1.08 V)    | 0.554%             | 0.101%              |
| fast    | −0.715% (70 C, 1.32 V)   | 0.442%             | 0.502%              |

Both rows are met at every corner on this reading, against ±1.0% and 0.8%, and the CI run of commit f0df8dd printed the same worst figures. On the half-rise reading they miss, as section 4 gives.
