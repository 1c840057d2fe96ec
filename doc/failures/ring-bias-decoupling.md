# Ring: 2 pF of bias decoupling keeps the bias from settling within tEN

## 1 Case

The first drawn ring decoupled VBP and VBPC to VDD with 2 pF each, the value that the bench bias of the design benches assumes. A copy of the settle design bench with 2.04 pF added from each line to VDD (schematic of nbm_tl and nbm_bias, word 27, 16 nA) gave IC 33% low at slow and 12% high at typical at the first START, 20 us after EN, against 0.0002% without the capacitors.

## 2 Cause

After EN the bias lines start at VDD, where the enable pull-ups hold them, and nbm_bias pulls them down with currents of about 100 nA, so 2 pF takes most of tEN to slew and settle.

## 3 Fix

Each line now carries one cap_cmim of 16 by 20.5 um, about 0.5 pF, at the ring's right end. The same copy of the settle bench gives an IC error of −0.018% at slow for word 27 and −0.020% for word 0, against +0.40% at slow with 1 pF. The ring bench on the extracted ring gives ring_dnl of 0.049 LSB at typical, 0.308 at slow and 0.114 at fast with it. The design benches' bench bias still carries 2 pF on each line.
