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
