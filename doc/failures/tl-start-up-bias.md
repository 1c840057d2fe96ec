# nbm_tl: starved start at slow cold and standby paths

## 1 Case

With the pin servos of the present loop, the tl_dc deck (exact sinks, EN at 1 us) on draft netlists, run outside the sign-off tool, showed three faults. At slow, 0 C and 1.08 V, IREF stayed near ground for 15 to 30 us after EN, so the law error 20 us after EN read −100%. At 16 nA the loop rang at about 220 kHz, and IY was still 5 to 13% off 20 us after EN. A standby deck (EN low for 50 us, IY held at 0.3 V) drew 0.15 uA at fast, 70 C and 1.32 V, and up to 2.7 uA in one intermediate version.

## 2 Cause

Every sink, the pair tails and the replica current come from bias_n, and bias_n gets its current from MAB only once IREF flows through MA. While the tails were weak the replica held loop_gate high, MB stayed starved and IREF could not rise, a stable state that ended only through leakage.

The ringing came from the same coupling. A transient in IREF moves the current in MA, hence bias_n, hence the replica current and loop_gate, a second path around the reference servo. An RC filter on the pair tail damped it but slowed the start again.

In standby, current entered through paths that the first loop did not have. MT leaked 65 nA at fast 70 C when off. The reference pair, with its drain on VDD, leaked through to the pull-down of loop_gate. The level shift capacitor, a PMOS to VDD, had the whole supply across its gate oxide and passed 26 nA. A pull-up on the cascode gate forward-biased the drain junction of MPB into the unpowered loop_top and drew 2.7 uA.

## 3 Attempts that failed

A capacitor of about 1 to 2 pF on bias_n damped the ringing but delayed the start beyond 20 us at slow cold. Pulling x_source up while disabled turned MDAMP on against the low loop_gate and drew 5 to 8 uA.

## 4 Fix

While IREF is far below pin_level, MSU1 raises the node start, which pulls loop_gate down through MKS and biases the level shift through MKL, and MSU2 gives bias_n its first current. Both stop once IREF reaches pin_level. loop_gate, cascode_bias and shift_gate are held low while disabled, so the loop, the output cascodes and the level shift all start at once. The pair tail has no filter. The reference pair's drain and the slow pair's drain sit on feed_source behind MSS, MT has the header MTS, and the level shift capacitor is an NMOS to VSS, which has no voltage across it while disabled.

The settle design bench on the schematic (`signoff sim benches/design.toml settle`, supply ramp, EN at 6 us, IY at 26 us against 60 us) reads the values below.

| Corner | iy_settle_pct 16 nA | iy_settle_pct 255 nA | ic_settle_pct 16 nA |
|---|---|---|---|
| slow | −0.117 | −0.018 | +0.119 |
| typical | −0.318 | −0.0004 | +0.033 |
| fast | −0.100 | +0.00005 | +0.081 |

The first loop read 0.051% or less on the same bench. The standby deck with IY at ground, the state of the neuron in reset, now draws 14 nA at fast, 70 C and 1.32 V (first loop 17 nA in the same deck). With IY held at 0.3 V by a source it draws 0.15 uA at fast 70 C, which enters at IY through MYC and MY into the unpowered loop. The whole-circuit standby bench was not run with this loop.
