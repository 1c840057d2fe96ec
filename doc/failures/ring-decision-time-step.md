# Ring bench: too-small time step at a cell's decision

## 1 Case

The ring design bench (16 cells of the regenerative cell, nbm_bias at word 27, typical, schematic) stopped with "Timestep too small ... trouble with node vdd_ring" at 628 ns. With rshunt=1e12 added it stopped at 353 ns, and with a maximum step of 0.5 ns at 139 ns. Each stop fell in a cell's decision, as its trip node fell through about 0.75 V after the ramp had been integrated in steps of the maximum size.

## 2 Cause

The stops come with ngspice's default charge tolerance of 10 fC, which is about half of the charge that a cell's ramp holds at its trip point, so the step control lets whole-nanosecond steps run into the regeneration. Hand-run copies of the deck that stopped at 174 ns ran past 180 ns with chgtol=1e-16 and also with abstol=1e-13; they still stopped with itl4=200, method=trap or trtol=1. The cause inside the models was not traced further.

## 3 Fix

The ring design bench sets chgtol=1e-16 and runs its 16 loops, up to 6.3 us at slow, in about 6 to 8 minutes of one CPU a corner. The whole-circuit decks of the conversion runner set chgtol=1e-16 as well, and later 1e-15, which gave the same codes on the extracted ring and less than half the CPU time (doc/failures/whole-circuit-cpu.md, section 5). The cell_delay design bench met the same stop at the crossing of fast devices, 70 C and 1.08 V (`make crossings`, at 1.24 us, trouble with node vdd_dut) and now sets chgtol=1e-16 too, after which that crossing and its three design corners ran. The runner still meets a too-small step in some slow trimmed conversions at 192 nA and repeats those with ngspice's own truncation factor of 7, as doc/failures/slow-operating-point.md describes.
