# Whole circuit: the drawn ring's code moves 3 LSB over the supply at slow

## 1 Case

The supply bench at slow (128 nA, mid word, 0 C) on the extracted ring gave code 138 at 1.08 V and 135 at 1.32 V, a shift of 3 LSB against the limit of 2 (`signoff sim signoff/nunbiasmeter.toml supply --corner slow`). Hand-run copies of the two decks with the charge tolerance of 0.1 fC, and with the reference settings (gear, truncation factor 7, 0.1 fC), gave the same two codes. The ripple shift at the same corner was 0 LSB. The CI run of commit b60ed59 gave 0 LSB at every corner on the schematic ring with its estimated wire loads.

## 2 Cause

Not traced. The code falls as the supply rises, so the ratio of the neuron's ramp time to the cell delay falls with VDD on the drawn ring. The cell's VTR/VOPEN, measured on the schematic cell, changes by 0.67% between the supply ends at slow and 0 C (cell_ratio bench), which could account for about 1 LSB of the 3. The share of the drawn wiring has not been measured.

## 3 Fix

None yet. The row supply_shift stands in signoff/pending with this figure, and no attempt on the drawn ring has been made.
