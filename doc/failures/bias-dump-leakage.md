# nbm_bias: dump switch leakage at fast hot

## 1 Case

The trim_dac bench, schematic, printed step_max_pct = 1.309 at the fast corner against a limit of 1.0, while typical and slow gave 0.981 and 0.980. Every branch steered into SUM delivered about 0.07 unit less than its size, so each carry grew by 0.07 unit for each branch that changed side.

## 2 Cause

The PMOS dump switches (0.3u/0.5u) had their sources on DUMP at VDD. A branch steered into SUM turns its dump switch off with VSG = 0, and at fast hot that switch leaked about 70 pA from DUMP into the branch, which then took less current from SUM.

## 3 Fix

The dump switches are 0.15u/2u, and DUMP is fed through a PMOS diode that holds it one VSG below VDD, so an off dump switch sees a negative VSG. The same bench then printed step_max_pct = 0.989 at fast.
