# Ring: the release kicked the waiting cells' ramps

## 1 Case

In the ring design bench (nbm_bias at word 27, typical, schematic), the first loop after the release averaged 17.87 ns a cell against 18.37 ns in the second to the sixteenth loop, 2.7% short, while the first cell itself ran 2.9% long. The cells' switch drive charge_enable was then supplied from NRST, so in every waiting cell it rose from ground at the release.

## 2 Cause

The rising drive couples charge through the ramp-side switch into the cleared ramp, and it joins switch_middle to the ramp, which had floated in reset at the leakage level between SRC and the ramp, 52 mV in that run. Mramp_reset lets go at the same edge, so each waiting ramp began its first turn at about 11 mV, 2.6% of VOPEN. In a running ring the drive rises while NEXT still holds the ramp at ground, so the later loops do not see it.

## 3 Fix

charge_enable is NOT TAP while running and stays high in reset in every waiting cell (Mrun and Mwait), so switch_middle rests on the cleared ramp and the release moves no charge. In the cell after the launch cell, whose PREV is high in reset, Menable_prev and Menable_reset hold it low, so SRC stays apart from that cell's cleared ramp. The cell has three devices more, 18 in all. The same bench, with VBT decoupled as well, now gives 18.224 ns in the first loop and 18.319 ns in the sixteenth at typical (+0.52%), 22.538 and 22.555 ns at slow (+0.08%) and 14.310 and 14.220 ns at fast (−0.63%). The first cell after the release runs 0.98, 1.04 and 1.02 times a cell of the second loop at typical, slow and fast.
