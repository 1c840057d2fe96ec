# Delay cell: short source switches starve at slow, 0 C, 1.08 V

## 1 Case

The charge path of the cell is two NMOS switches in series, PREV's on the SRC side and the switch drive's on the ramp side, each with its gate at VDD. With both switches of 0.13 um length, the ramp reached only about 0.45 V at slow, 0 C, 1.08 V, against a static trip point of 0.48 V there. SRC rose to 0.9 V while the ramp stalled, the cascoded source left saturation and ngspice stopped on a too-small time step. These figures come from a hand-run copy of the cell_delay design bench with an ideal trip-load bias (schematic), which is not kept.

## 2 Cause

A short lv NMOS has a higher threshold than a longer one. In a DC sweep of the kit model at slow, 0 C, with the gate at 1.08 V, the source at 0.5 V and 0.1 V across the device, a 0.3/0.13 um switch passes 0.16 uA and a 0.3/0.5 um switch 1.73 uA, against an IC of 0.96 uA.

## 3 Fix

The PREV switch, whose source sits highest, is 0.3/0.5 um and the ramp-side switch 0.15/0.25 um, which keeps the channel on the ramp small. The cell_delay design bench at slow, 0 C, 1.08 V (schematic) now gives a static trip point of 0.479 V, VOPEN 0.499 V, and 0.326 V across the source and 0.251 V across its cascode as the trip node starts to fall, against 0.2 V each.
