# nbm_tl: IX and IREF outside their level range

## 1 Case

The pins must sit between 0.3 V and VDD − 0.35 V at every corner, supply and temperature, so that the outside NMOS mirrors stay saturated. The first loop put IREF at 0.24 V at slow, 0 C and 1.08 V. The tl_dc deck with exact sinks, run on the same netlist outside the sign-off tool, also put IX 0.27 V below VDD at fast, 70 C, 1.32 V and 16 nA, and at 0.14 V at fast, 70 C, 1.08 V and 255 nA with MS in triode.

## 2 Cause

The reference follower MF set IREF three gate-source voltages below VDD (MA, MB and MF), 0.84 V at slow cold, and with loop_top it would have been four. The flipped follower set IX at VDD − VSG(MS) alone. At slow cold MS must be strongly inverted to keep IX 0.1 V below x_source, and at fast 70 C and 255 nA it must stay in weak inversion to be saturated with 0.14 V. Single-device sweeps over W/L from 1/4 to 1/1.5 found no size that does both, because the current in MS changes twelvefold from 16 to 255 nA.

## 3 Attempts that failed

These figures come from draft netlists run with the tl_dc deck and with loop-gain decks outside the sign-off tool.

Both pins were held at a common level pin_level by NMOS differential pairs, the IX pair driving MS through a mirror. The pair's gain does not scale with IX, while the x_source pole does. With the pair kept inside its range the IX loop crossed 0 dB at 16 nA with −198 to −216 degrees of phase. With a low-gain pair it was stable, but it ran out of range at 16 nA, IX rose to x_source and MX left saturation, and the law error read −37% to −59% at 16 nA (slow, 0 C, 1.08 V: IX 0.494 V, x_source 0.508 V). Feeding the pair tail from MDAMP, whose current follows IX, formed a positive loop through x_source.

A pull-down on the reference drain, added for start-up, leaked at fast 70 C with EN high and moved the law error at 255 nA from +4.1% to +10.9%. IREF is now the drain of MB with no switch.

## 4 Fix

IREF is held at pin_level by an NMOS pair whose output sinks the current of a replica stack, MR1 and MR2, hanging from loop_top. The replica sets loop_gate at the level that MA and MB need, so the pair trims only the last tens of millivolts and its gain can stay low. CREF, 0.5 pF of MIM, sets this servo's phase margin. A MOS capacitor was rejected because its gate current reaches 5 nA at fast 70 C and would add to IREF.

IX stays a flipped follower, so its gain keeps scaling with IX, but MS is driven through the level shift MLS. A slow pair, MN1S and MN2S, moves the bias of MLS until IX sits at pin_level, and MCLB makes that loop slow. pin_level is a diode MPS below loop_top, so both pins track the loop at every corner.

The tl_dc design bench on the schematic (three corners, 1.08 and 1.32 V, 0 and 70 C, 16, 64 and 255 nA) reads the extremes below.

| Limit | IX worst | Where | IREF worst | Where |
|---|---|---|---|---|
| at least 0.3 V | 0.327 V | slow, 0 C, 1.08 V, 255 nA | 0.348 V | slow, 0 C, 1.08 V, 16 nA |
| at least 0.35 V below VDD | 0.414 V | fast, 70 C, 1.08 V, 16 nA | 0.381 V | fast, 70 C, 1.08 V, 255 nA |

tl_loop (`signoff sim signoff/nunbiasmeter.toml tl_loop`, schematic) reads 69 to 79 degrees for the reference servo and 55 to 66 degrees for the IX servo over slow and fast at 1.08 and 1.32 V, 0 and 70 C, 16 and 255 nA, and 55.1 degrees worst over the row's own corners.
