# Delay cell: VTR/VOPEN moves more at fast after the capacitor was re-centred

## 1 Case

The cell_ratio bench of the CI run of commit 4bcf49f, on the schematic cell with its 4.0 um capacitor, printed a change of VTR/VOPEN against 27 C and 1.2 V of +1.216% at fast, 70 C and 1.32 V and −1.149% at fast, 0 C and 1.08 V, against ±1.0%. Between the supply ends it printed 1.649% at fast and 0 C, 1.509% at fast and 70 C, 0.862% at typical and 0 C and 1.085% at typical and 70 C, against 0.8%. On the cell with the 4.9 um capacitor the same bench had given 0.741% for the change and 0.861% for the supply span at their worst points, both at fast. No CI run had measured the bench between the capacitor change for the drawn wiring (doc/design_review.rst, section 7) and this one.

## 2 Cause

Not traced. A likely cause, not measured, is that the smaller capacitor shortens the cell's ramp, so the trip stage's decision time and the switch's opening take a larger share of VOPEN, and both move with supply and temperature. The bench's cell leaves out the drawn ramp wiring, whose capacitance the 4.0 um capacitor replaces in the drawn ring.

## 3 Fix

None yet. Both rows stand in signoff/pending with these figures.
