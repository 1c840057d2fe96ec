# Delay cell: VTR/VOPEN moves more at fast after the capacitor was re-centred

## 1 Case

The cell_ratio bench of the CI run of commit 4bcf49f, on the schematic cell with its 4.0 um capacitor, printed a change of VTR/VOPEN against 27 C and 1.2 V of +1.216% at fast, 70 C and 1.32 V and −1.149% at fast, 0 C and 1.08 V, against ±1.0%. Between the supply ends it printed 1.649% at fast and 0 C, 1.509% at fast and 70 C, 0.862% at typical and 0 C and 1.085% at typical and 70 C, against 0.8%. On the cell with the 4.9 um capacitor the same bench had given 0.741% for the change and 0.861% for the supply span at their worst points, both at fast. No CI run had measured the bench between the capacitor change for the drawn wiring (doc/design_review.rst, section 7) and this one.

## 2 Cause

Not traced. A likely cause, not measured, is that the smaller capacitor shortens the cell's ramp, so the trip stage's decision time and the switch's opening take a larger share of VOPEN, and both move with supply and temperature. The bench's cell leaves out the drawn ramp wiring, whose capacitance the 4.0 um capacitor replaces in the drawn ring.

## 3 Fix

None yet. Both rows stand in signoff/pending with these figures.

## 4 After the ramp-side switch was widened

Mswitch_trip was widened from 0.15 to 0.45 um to hold the whole circuit's code over the supply at slow, as the failure note "Whole circuit: the drawn ring's code moved 3 LSB over the supply at slow" records. The whole circuit's supply shift fell to 1 LSB at most at every corner, but the cell_ratio bench of the CI run of commit 79d8adc printed larger figures for both rows, given below.

| Corner  | Change, worst point          | Supply span at 0 C | Supply span at 70 C |
|---------|------------------------------|--------------------|---------------------|
| typical | +1.780% (70 C, 1.32 V)       | 1.616%             | 2.046%              |
| slow    | +1.023% (70 C, 1.32 V)       | 0.444%             | 1.149%              |
| fast    | +2.822% (70 C, 1.32 V)       | 2.974%             | 3.563%              |

At fast, 70 C and 1.32 V the bench reads VOPEN at 0.352 V, below VTR at 0.358 V, so its VOPEN is no longer the level at which the ramp stops charging. The hand-run supply decks of the drawn ring showed that the charge a cell takes in one cell delay follows the ramp's peak, which lies above the level at the tap's half rise. The bench reads VOPEN at that half rise. Whether the rows should read the peak has not been settled, and the cause of the larger figures has not been traced further. Both rows stay in signoff/pending with these figures.
