# nbm_tl: flipped servo slow at 16 nA

## 1 Case

The settle design bench (schematic) read an iy_settle_pct of -1.80 at typical and 16 nA on the first loop, and the loop error was -4.1% 20 us after EN against -2.3% settled. tl_loop gave the flipped servo 52 degrees at 16 nA, so after EN the output current overshot by 13% and rang until about 30 us.

## 2 Cause

x_source carries the gates of MY and MYD, and its only conductance was the source of MX, gm(MX), which is proportional to IX. At 16 nA that pole sat near the crossover that the IX pin capacitance sets.

## 3 Attempts that failed

A damping copy of MX (MDAMP) and an IREF/4 sink on x_source fixed typical, but with MS at 0.5u/4u the IX pin, held low by its sink while EN is low, took 20 us to rise at fast and 16 nA (iy_settle_pct -4.79). MS had only 60 mV across it and could not feed MX and MDAMP together. MS at 1u/2u fixed that case but left fast and 255 nA at +0.32, with MS in triode and a loop gain of 9 dB.

## 4 Fix

MDAMP (36 fingers of the MX finger, three times MX, drain to VSS) and MXSINK stay, and MS is 1.5u/1.5u. Neither added current passes the IX pin, so the loop law is unchanged. The settle bench reads an iy_settle_pct within 0.051 at every corner at 16 and 255 nA, and tl_loop reads 62 degrees or more for both servos. The loop error at typical is -2.3% at 16 nA and -0.4% at 255 nA (tl_dc). The loop now draws about 0.85 uA more at 255 nA, mostly in MDAMP.
