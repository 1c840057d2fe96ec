# nbm_tl: no headroom for the IX feeder at fast 70 C

## 1 Case

The first loop had the sources of MA, MY, MYD and MAC on VDD. Its tl_dc record (schematic, the old bench with plain NMOS mirror sinks) put x_source 28 mV below VDD at fast and 255 nA, with the IX feeder MS in triode and a law error IX·IY/IREF² − 1 of +4.3%, against +0.6% at 16 nA. The tl_dc deck with exact sinks, run on the same netlist by a local ngspice driver with the kit's corner libraries and outside the sign-off tool, read the values below at fast, 70 C and 255 nA.

| Supply | VDD − x_source | MS margin over saturation | Law error | IX pin |
|---|---|---|---|---|
| 1.08 V | 21 mV | −0.50 V | +5.3% | 0.14 V |
| 1.32 V | 21 mV | −0.50 V | +5.4% | 0.39 V |

## 2 Cause

VDD − x_source is the VSG of MY at IY = IREF²/IX, 39 nA at 255 nA. MY is W/L 336 so that its inversion coefficient stays at 0.01 at 625 nA at slow cold, and at fast 70 C that leaves 20 mV of VSG. Any device that feeds x_source from VDD needs about 0.12 V for saturation in weak inversion at 70 C (vdss of the device model), so no feeder size can work while MY's source is on VDD. A narrower MY raises its inversion coefficient above 0.01, and a longer one changes nothing, because the lv PMOS threshold barely depends on L (0.297 V at L 0.75u against 0.287 V at L 3u, W/L 56, 100 nA, slow cold, single-device sweeps).

## 3 Attempts that failed

The top sources were moved to a node loop_top, and a flipped follower with a level shift held loop_top a PTAT drop nUT·ln 70 below VDD. With ideal bias currents it held 0.128 V at 0 C and 0.161 V at 70 C. With its bias taken from the loop and with differential pairs on both pins, the three loops interacted. At slow and 16 nA the reference servo crossed 0 dB with 12 degrees of margin and the top follower's own loop rose in phase through its crossover, and the transients of the tl_dc deck did not settle. These figures come from draft netlists run outside the sign-off tool.

## 4 Fix

loop_top is the source of an NMOS follower MT, W/L 160, whose gate is EN and whose drain is fed through the header MTS. It needs no loop, it is always saturated as its gate sits at its drain potential, and it cuts the loop while EN is low. Its drop follows the NMOS threshold, 0.124 V at fast, 70 C, 1.08 V and 255 nA and 0.311 V at slow, 0 C, 1.08 V and 16 nA, so it is largest where the pins have the most room. Without the header MT alone leaks 65 nA at fast 70 C when off.

The tl_dc design bench on the schematic (`signoff sim benches/design.toml tl_dc --corner fast --at ix=255n --at vdd=1.08,1.32 --at temp=70`) now reads the values below.

| Supply | VDD − x_source | MS margin over saturation | loop_top below VDD |
|---|---|---|---|
| 1.08 V | 0.144 V | +7.6 mV | 0.124 V |
| 1.32 V | 0.164 V | +27 mV | 0.143 V |

At 1.08 V the margin of MT itself reads −1.9 mV. MT is diode-connected through EN, so its drain-source voltage equals its gate-source voltage, which the model's weak-inversion vdss matches to within a few millivolts.
