* sink: delivered current of the bench's cascoded sink over the pin range
*==============================================================================
* sink.sp
* Bench sink accuracy over the pin level range
*==============================================================================
* The pin is swept from 0.3 V to VDD - 0.35 V, the macro's level range, at
* 16, 100 and 255 nA. The figure is the largest deviation from the request.

.include $ROOT/benches/nbm_sink.spice

vbench vbench 0 {vdd}
vsweep sweep  0 0
bpin   pin    0 V = 0.3 + V(sweep) * (vdd - 0.65)
vpin16  pin pin16  0
vpin100 pin pin100 0
vpin255 pin pin255 0
xsink16  pin16  vbench nbm_sink current=16n
xsink100 pin100 vbench nbm_sink current=100n
xsink255 pin255 vbench nbm_sink current=255n

.control
dc vsweep 0 1 0.02
let ratio16  = i(vpin16) / 16n
let ratio100 = i(vpin100) / 100n
let ratio255 = i(vpin255) / 255n
meas dc low16   min ratio16
meas dc high16  max ratio16
meas dc low100  min ratio100
meas dc high100 max ratio100
meas dc low255  min ratio255
meas dc high255 max ratio255
let worst = vector(6)
let worst[0] = abs(1 - low16)
let worst[1] = abs(high16 - 1)
let worst[2] = abs(1 - low100)
let worst[3] = abs(high100 - 1)
let worst[4] = abs(1 - low255)
let worst[5] = abs(high255 - 1)
let error_pct = 100 * vecmax(worst)
echo "sink_error_pct = $&error_pct"
.endc
.end
