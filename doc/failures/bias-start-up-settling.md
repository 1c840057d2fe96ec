# nbm_bias: slow start-up after enable

## 1 Case

The settle design bench (supply ramp, EN at 6 us, errors at 26 us against 60 us, schematic) read an ic_settle_pct of +6.51 at typical and 16 nA and of -10.79 at slow and 255 nA on the first trim array. The cell current was still far from its final value 20 us after EN, the time allowed before the first START.

## 2 Cause

Every unit cascode had its gate on IREFC, and the 287 cascode fingers of 0.15u/37u, about 1600 um2 of gate, were charged by the 100 nA reference alone. The follower that drives the unit gate was sized for about 80 nA, so the unit gate pole sat close to the loop crossover and left a slow tail.

## 3 Attempts that failed

Single short cascodes scaled in width per branch made the mid nodes differ by tens of mV, and the loop oscillated at typical. Cascode fingers of 0.15u/10u crept at slow (-0.22% at 26 us). A follower sink of one wide finger drew 0.49 uA at fast and 2.28 uA at slow, a spread that points at the narrow-width threshold of the 0.2u-wide units that it mirrors. A smaller copy of it (12u/8u) made the loop ring at typical (+1.23% at 26 us).

## 4 Fix

The cascode fingers are 0.15u/5u in every branch, which keeps every branch the same shape, so trim_dac still reads step_max_pct 0.981 to 0.990. The follower sink is 250 fingers of 0.2u/5u (0.50, 0.82 and 1.01 uA at slow, typical and fast, from operating points of the bias_ic bench), and the follower is 4.2u/12u so IREFC stays at 0.54 V at slow. The settle bench now reads an ic_settle_pct within 0.0003 at every corner at 16 and 255 nA.
