# Release delay: offset of the count is −0.1 LSB, not +0.5

## 1 Case

The neuron is released through nbm_delay, a replica cell with half of CD, so that the count is centred by +0.5 LSB. The function bench at typical (schematic) measures the offset as 1 + (t_neuron − t_first)/tD, where t_neuron is the neuron's release, t_first the first rise of tap 1 and tD the delay from tap 1 to tap 2, and prints release_offset_lsb = −0.10 against 0.35 to 0.65.

## 2 Cause

The ring's first cell after the release must also charge the shared source line SRC from ground, which the source's dump holds at VSS during reset, so it takes about two cell delays (25.5 ns against 12.7 ns in the ring bench). The release replica has its own source and a shorter line, so it does not lose the same time, and the neuron starts about one cell delay too early.

## 3 Fix

Not fixed yet. The row release_offset stands in signoff/pending with this figure. Holding SRC during reset at the level it has during a handoff, instead of at ground, would make the first cell as long as the others and let the half-size replica give +0.5 LSB.
