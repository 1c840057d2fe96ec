# Whole-circuit conversion takes minutes of CPU, not 60 s

## 1 Case

The first whole-circuit function bench (128 nA, mid word, typical, schematic) took 3 min 24 s of one CPU for 5 us of simulated time, with 12,632 time points. The architecture budgets 60 s for a full-scale conversion, and at that speed the trimmed and supply benches alone would have used most of the CI time.

## 2 Cause

Three causes were found with `rusage all`. The first ring had 29 PSP devices in each of 16 cells, and every Newton iteration loads every device, about 2 ms an iteration. ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, here the d_cosim bridges, which doubled the time points against the ring alone. The runs also idled for microseconds after READY until their fixed stop time.

## 3 Fix

The delay cell now has 12 devices and one shared source. Every whole-circuit deck sets `set xtrtol=7` before its transient, which keeps trtol at its default. The function bench then printed the same code_128 (138) with half the accepted time points (8,339 against 16,520). The conversion runner stops 10 ns after the last READY. A whole-circuit conversion still costs more than the budget, and its measured figure is kept in the design review.

## 4 Profile and settings of the regenerative cell

A profile of the first full-scale conversion on the new bench fixture (255 nA, word 0, typical, schematic, `rusage all`) took 218 s with 19,784 accepted time points, 6,383 rejected ones and 91,507 iterations, 198 s of it in loading the devices. With method=trap the same deck took 166 s, and with trap and xtrtol=10 125 s for the same code 176. A truncation factor of 15 changed the code, reltol of 1e-3 or 3e-4 stopped on a too-small time step, and itl4 and abstol had no effect. The conversion runner therefore uses trap with xtrtol=10.

The design bench settings (benches/design/settings.py) runs every point with these settings and with the reference settings (gear, xtrtol=7) at 16, 64 and 255 nA at typical, slow and fast. It printed changed_codes = 0 at all three corners. Its CPU times at 255 nA, word 0, were 303 s with the deck settings against 446 s for the reference at typical, 320 against 459 s at slow and 309 against 436 s at fast, measured while other simulations shared the machine. The regenerative cell has 17 devices against 12, and the ring's tap loads and the pin sinks add devices, so the conversion still misses the 90 s of one CPU. The function bench at typical takes about six minutes of CPU for its four conversions.

A whole run of .ci/run on a fresh clone of commit b60ed59 took 84 minutes 50 seconds on 8 cores, with 640 minutes of user CPU. Its conversion bench took 292 to 338 s of CPU for 255 nA at word 0 and 466 to 552 s for 300 nA at word 31 over the three corners.

## 5 The extracted ring and the CI time-out

The run of .ci/run on commit 022434a, the first with the extracted ring in every whole-circuit bench, ended at the CI's 7200 s time-out. On the machine of that run a full-scale conversion (255 nA, word 0, typical, extracted ring) took 969 s of one CPU, measured while the machine ran other conversions, and `signoff sim signoff/nunbiasmeter.toml conversion --corner typical` ran past its 30-minute time-out, because its two conversions ran one after the other.

A profile of that conversion deck with `rusage everything`, run on the same machine with five other conversions beside it, gave the figures in the table below. Every variant printed code 188. The extracted ring holds 88 devices with every terminal on one net, the row-end dummy transistors and four dummy capacitors, which carry no current and still cost a model evaluation at every iteration. The smallest time steps fall on the outputs of the unloaded kit inverters that stand for the logic's pins, and the extraction adds 1,542 capacitors of 0.1 to 2 fF, 1,373 of them between two signal nets. Their charge is far below the 0.1 fC charge tolerance that the decks had set against the too-small time steps of doc/failures/ring-decision-time-step.md, so the step control rejected a third of its time points.

| Variant | CPU | Iterations | Time points | t_conv |
|---|---|---|---|---|
| dummies left out, chgtol 0.1 fC | 407 s | 126,226 | 37,526 | 4.7060 us |
| the first, with 5 fF on each tap pin and FIRE | 388 s | 121,508 | 37,008 | 4.7060 us |
| the first, with KLU in place of the sparse solver | 392 s | 125,928 | 37,430 | 4.7060 us |
| the first, with chgtol 1 fC | 255 s | 79,534 | 21,585 | 4.7043 us |

The runner now leaves the ring's inert devices out of a copy of the netlist (netlist_active.spice in each run folder, whose first line gives their count) and sets chgtol to 1 fC. The pin loads change the circuit and KLU gains little, so neither is kept. The benches also lost work that told nothing. The trimmed bench trims each corner once and its four runs at the supply and temperature ends share the readings, as the tester trims a die once. The start-up bench runs word 0 alone at 255 nA, where the mid word saturates. The function, conversion and settings benches run their conversions four at a time.

The settings design bench then compared the deck settings (trap, truncation factor 10, 1 fC) with the reference settings (gear, factor 7, 0.1 fC) on the extracted ring at 16, 64 and 255 nA and word 0, and printed changed_codes = 0 at typical, slow and fast (doc/records/settings.txt, the three corners run side by side). A full-scale conversion there took 258.5, 274.9 and 255.2 s of one CPU at typical, slow and fast with the deck settings, against 528 to 601 s with the reference settings. That is still about three times the budget of 90 s, so the row conversion_cpu stays in signoff/pending after three recorded attempts (sections 3, 4 and 5).

With 1 fC, five of the twelve checks of the trimmed bench at typical and the supply and temperature ends stopped on a too-small time step, at 64 and at 255 nA (`signoff sim signoff/nunbiasmeter.toml trimmed --corner typical` at the four ends). Hand-run copies stopped between 0.07 and 0.55 us after START, and one at 255 nA only after 241 s of CPU. The nine points of the settings bench, the eleven of the supply bench at slow and the start-up run at slow and 255 nA did not stop. The runner therefore repeats a stopped run first with 0.1 fC, the tolerance of doc/failures/ring-decision-time-step.md, and only then with ngspice's own truncation factor of 7, which in the hand-run copies took about twice the CPU time of a factor of 10.

The run of .ci/run on a fresh clone of commit 4bcf49f, with these changes, ended after 89 minutes on 8 cores with 609 CPU-minutes, against the CI budget of 45 minutes. Its conversion bench took 298, 340 and 314 s of one CPU for the full-scale conversion at typical, slow and fast. For most of its first 30 minutes fewer than eight simulations ran, because sign-off gave all eight of its places to trimmed runs, six of which waited for their corner's trim, and the start-up, supply and power benches only started after the trimmed runs had ended. A trim's verify now runs beside its two neighbouring words, so that a step of the procedure finds its reading already taken, using cores that were idle in that phase. A second run of .ci/run on a fresh clone of commit bf68e26 also gave sign-off 12 places on the 8 cores and ran the four points of each cell_ratio run side by side. Its trims of all three corners ended 18 minutes after the sign-off run began, but the later benches then shared the cores about four ways at once, and the power bench, whose three back-to-back conversions run in one ngspice, had simulated only 15.2 us of its 42.9 us after 41 minutes, against its 60-minute time-out. Both of those changes were therefore taken back, and the power bench's time-out is now 90 minutes.

## 6 One ngspice a core

The run of .ci/run on a fresh clone of commit d581e5b took 121 minutes with 833 CPU-minutes, over the 120 minutes that CI allows, after the trimmed bench had gained its conversions at 16.25 nA and at the trim point. Sign-off runs several command benches at once and each converts up to four decks at a time, so 15 to 25 ngspice processes often shared the 8 cores. Sixteen copies of one 16 nA conversion at fast, run at once on the 8 cores outside the sign-off tool, took 77.9 s of CPU each, against 61.6 s when eight ran. Every ngspice run of the command benches now takes one of as many slots as cores, a lock file held with flock in build/ngspice_slots, and ngspice inherits it, so the slot is freed when ngspice ends for any reason.

The trimmed bench is now one run a corner that trims once and then runs its 18 checks at once, each in a slot. The run of .ci/run on a fresh clone of commit 4a86dc2, with the slots and that bench, took 83 minutes with 605 CPU-minutes. Its trimmed runs ended about 55 minutes after the sign-off run began, and 10 of their 68 conversions were repeated, 8 after a too-small time step and 2 from a supply ramp. The budget of 60 minutes and 420 CPU-minutes is not met.

A later run of .ci/run on a fresh clone of commit b102900 showed that slots went out at random, since every waiting run looked for one every 0.2 s. The slow corner's verify neighbour at word 28 wrote its deck at 21:42 and still waited at 22:13, while supply and start-up conversions that asked later ran, and that run was stopped. Waiting runs now queue in build/ngspice_slots/queue, each holding a locked file named by its priority and the time it asked, and only the first live entry looks for a free slot. The trim's readings take priority, because each step waits on the last. The run of .ci/run on a fresh clone of commit 5011ad1 then took 76 minutes with 554 CPU-minutes, and its trimmed runs ended about 46 minutes after the sign-off run began, with the same codes as the run of commit 4a86dc2. The budget of 60 minutes and 420 CPU-minutes is still not met.
