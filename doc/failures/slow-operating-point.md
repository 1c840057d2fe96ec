# Whole circuit: no operating point at slow, 0 C and 1.08 V

## 1 Case

At the slow corner, 0 C and 1.08 V, the whole-circuit decks at 16 nA (word 0) and at 300 nA (word 31) stopped before the transient with "Transient op failed, timestep too small" after dynamic gmin, true gmin and source stepping had all failed. Every node of the macro was left at NaN, so the function bench gave no release offset at slow and the conversion bench no time. The same decks at 255 nA and up to 295 nA found their operating point.

## 2 Cause

Not found. The failure is one of the Newton solution of the whole macro, with the loop, its servos and start detector, the ring and the control's bridges in one matrix. Raising the gmin and source stepping counts to 100 and the iteration limits to 1000 did not help (op-only deck of the 16 nA point, 1.9 minutes a try). The settings design bench had found the 16 nA operating point at slow before the release replica gained its two hold devices. The same point found its operating point at once when the supply was ramped from zero, and the macro then powered up, settled and converted (code 13 at 16.7 nA delivered, word 0).

## 3 Fix

The conversion runner repeats a deck whose operating point fails from a 5 us supply ramp with EN 6 us and the first START 26 us after it, the sequence of the start-up bench, and the bench prints ramp_start_NAME = 1 for such a run. A real part always starts this way, and the start-up row shows that the first conversion after it agrees with a settled one within 1 LSB. In the sign-off run the function bench at slow repeated its 16 nA point at word 0 this way, and gave b = 0.367 there.

## 4 Too-small time step at slow

The trimmed bench at slow also stopped in the transient of its 192 nA point at word 27 (27 C, 1.2 V), 0.6 us after START, at every maximum step that the runner tried (2, 1.5 and 1 ns). A hand-run copy with ngspice's own truncation factor of 7 in place of the runner's 10 ran through and gave code 192 in 7.5 minutes of CPU. The runner now repeats a deck that stops on a too-small step with a factor of 7, first at the same maximum step and then at 1.5 and 1 ns. Since the decks set a charge tolerance of 1 fC, the first repeat goes back to 0.1 fC with a factor of 10, and the later ones keep 0.1 fC (doc/failures/whole-circuit-cpu.md, section 5).
