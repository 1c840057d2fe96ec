# Whole-circuit conversion takes minutes of CPU, not 60 s

## 1 Case

The first whole-circuit function bench (128 nA, mid word, typical, schematic) took 3 min 24 s of one CPU for 5 us of simulated time, with 12,632 time points. The architecture budgets 60 s for a full-scale conversion, and at that speed the trimmed and supply benches alone would have used most of the CI time.

## 2 Cause

Three causes were found with `rusage all`. The first ring had 29 PSP devices in each of 16 cells, and every Newton iteration loads every device, about 2 ms an iteration. ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, here the d_cosim bridges, which doubled the time points against the ring alone. The runs also idled for microseconds after READY until their fixed stop time.

## 3 Fix

The delay cell now has 12 devices and one shared source. Every whole-circuit deck sets `set xtrtol=7` before its transient, which keeps trtol at its default. The function bench then printed the same code_128 (138) with half the accepted time points (8,339 against 16,520). The conversion runner stops 10 ns after the last READY. A whole-circuit conversion still costs more than the budget, and its measured figure is kept in the design review.
