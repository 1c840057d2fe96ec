* nunbiasmeter function bench: code at 128 nA at the mid trim word
* ============================================================================
* function.sp
* Whole-circuit conversion at 128 nA, trim word 31
* ============================================================================

.include spice/nunbiasmeter.spice
.include spice/nbm_core.spice
.include spice/nbm_ring.spice
.include benches/nbm_fixture.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* START is high at power-up and falls at 0.5 us; word 31 is 011111.
vsup   vsup   0 {vdd}
vbench vbench 0 {vdd}
ven    en_in  0 {vdd}
vstart start_in 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vtrim0 trim_in0 0 {vdd}
vtrim1 trim_in1 0 {vdd}
vtrim2 trim_in2 0 {vdd}
vtrim3 trim_in3 0 {vdd}
vtrim4 trim_in4 0 {vdd}
vtrim5 trim_in5 0 0

xfixture vsup vbench en_in start_in trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+        vdd code0 code1 code2 code3 code4 code5 code6 code7 ready nbm_fixture ix=128n iref=100n

.options method=gear reltol=1e-4
.save v(vsup) v(start_in) v(ready) v(xfixture.xdut.nrst) v(xfixture.xdut.xcore.nrst_neuron) v(xfixture.xdut.t1) v(xfixture.xdut.t2) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
set xtrtol=7
tran 1n 5u 0 2n
let last = length(time) - 1
let half = 0.5 * v(vsup)[last]
meas tran t_start when v(start_in)=half fall=1
meas tran t_ready when v(ready)=half rise=1
let t_conv_us = (t_ready - t_start) * 1e6
let code_128 = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half) + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half) + 32 * (v(code5)[last] gt half) + 64 * (v(code6)[last] gt half) + 128 * (v(code7)[last] gt half)
echo "code_128 = $&code_128"
echo "t_conv_us = $&t_conv_us"

* Release offset in cell delays. The count is floor(TN/tD + 1 + (t_neuron -
* t_first)/tD), so the offset 1 + (t_neuron - t_first)/tD centres it at 0.5.
meas tran t_neuron when v(xfixture.xdut.xcore.nrst_neuron)=half rise=1
meas tran t_first when v(xfixture.xdut.t1)=half rise=1
meas tran t_second when v(xfixture.xdut.t2)=half rise=1
let release_offset_lsb = 1 + (t_neuron - t_first) / (t_second - t_first)
echo "release_offset_lsb = $&release_offset_lsb"
.endc
.end
