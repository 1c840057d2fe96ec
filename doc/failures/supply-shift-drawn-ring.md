# Whole circuit: the drawn ring's code moved 3 LSB over the supply at slow

## 1 Case

The supply bench at slow (128 nA, mid word, 0 C) on the extracted ring gave code 138 at 1.08 V and 135 at 1.32 V, a shift of 3 LSB against the limit of 2 (`signoff sim signoff/nunbiasmeter.toml supply --corner slow`). Hand-run copies of the two decks with the charge tolerance of 0.1 fC, and with the reference settings (gear, truncation factor 7, 0.1 fC), gave the same two codes. The ripple shift at the same corner was 0 LSB. The CI run of commit b60ed59 gave 0 LSB at every corner on the schematic ring with its estimated wire loads.

## 2 Cause

Hand-run copies of the two supply decks, saving the taps, cell 5's ramp and trip node, SRC and the neuron, showed where the 2.2% came from.

| Figure at slow, 0 C                        | 1.08 V   | 1.32 V   | Change  |
|--------------------------------------------|----------|----------|---------|
| cell delay, mean of the middle loops       | 21.10 ns | 21.49 ns | +1.84%  |
| ramp peak of cell 5                         | 0.532 V  | 0.538 V  | +1.1%   |
| ramp at the tap's half rise                | 0.516 V  | 0.516 V  | 0       |
| neuron release to FIRE                     | 2916 ns  | 2903 ns  | −0.45%  |
| neuron ramp at its decision                | 0.477 V  | 0.476 V  | −0.25%  |

The charge that the source puts into a cell in one cell delay is CD times the ramp's rise to its peak, so the cell delay follows the peak, not the level at the tap's rise, which the switch drive's kick pulls back to the same 0.516 V at both supplies. From the neuron's trip level to the peak the ramp rose at 7.8 mV/ns at 1.08 V and 9.8 mV/ns at 1.32 V. At slow, 0 C and 1.08 V the ramp-side switch Mswitch_trip, 0.15 um wide with its gate at VDD, runs out of drive near the top of the ramp, SRC rises to 0.60 V against 0.53 V, and the ramp slows before the decision, so the peak is lower at the low supply. The neuron, whose ramp time falls by 0.45% at the high supply through the loop's output current and its trip level, adds the rest.

Four changes made in copies of the extracted netlist were ruled out first. Moving the ramp's wiring capacitance to the cells' own trip, switch drive and tap nets onto VSS gave 145 and 142. Moving the trip node's wiring capacitance to the taps onto VSS gave 139 and 136. A pull-down Menable_n four times wider gave 137 and 135 and moved the cell delay's change only from 1.84 to 1.58%. A Mtap_p three times wider stopped the ring at 1.08 V, because Mrearm no longer overrides it.

## 3 Fix

Mswitch_trip is 0.45 um wide in the cell and in the release replica, drawn in the ring's bottom row. In netlist copies the 0.45 um switch cut the cell delay's change to +0.81% and a 0.8 um one to +0.66%. On the re-extracted ring the supply bench at slow (`signoff sim signoff/nunbiasmeter.toml supply --corner slow`) printed codes 133 at 1.08 V and 132 at 1.32 V, a shift of 1 LSB against 2, and a ripple shift of 1 LSB against 1. The CI run of commit 79d8adc printed a supply shift of 1 LSB at most and a ripple shift of 1 LSB at most at every corner. The codes at the mid word fall by about 3%, because the ramp now reaches a higher peak at every supply. The remaining shift is about 1.2%, of which the neuron's 0.45% is the loop's supply drift that the pending row tl_law_drift records.
