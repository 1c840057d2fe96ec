* nunbiasmeter standby bench: supply current with EN low
* ============================================================================
* standby.sp
* Leakage of the macro with every bias branch cut
* ============================================================================
* The current is averaged over the second microsecond of a transient, because
* a failed operating point would silently stand in for the idle state.
* Signoff supplies nbm_ring, extracted from its layout.

.include spice/nunbiasmeter.spice
.include spice/nbm_core.spice
.include benches/nbm_fixture.spice
.include benches/nbm_sink.spice

vsup   vsup     0 {vdd}
vbench vbench   0 {vdd}
ven    en_in    0 0
vstart start_in 0 0
vtrim0 trim_in0 0 {vdd}
vtrim1 trim_in1 0 {vdd}
vtrim2 trim_in2 0 {vdd}
vtrim3 trim_in3 0 {vdd}
vtrim4 trim_in4 0 {vdd}
vtrim5 trim_in5 0 0

xfixture vsup vbench en_in start_in trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+        vdd code0 code1 code2 code3 code4 code5 code6 code7 ready nbm_fixture ix=128n iref=100n

.save i(vsup)

.control
set xtrtol=7
tran 1n 2u 0 20n
meas tran i_avg avg i(vsup) from=1u to=2u
let i_standby_na = -i_avg * 1e9
echo "i_standby_na = $&i_standby_na"
.endc
.end
