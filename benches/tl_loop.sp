nbm_tl servo loop gains
* ============================================================================
* tl_loop.sp
* Loop gain and phase margin of both pin servos
* ============================================================================
* Each loop is opened at the gates that sense its pin, without touching the
* netlist. An external transconductor of each sensing device's own gm, read
* from the operating point, hands that device's gate control to a node inj.
* That node follows the pin through a unity buffer, so the transconductors
* are idle at DC and the loop stays closed. A test source in series with the
* buffer then drives the devices as if their gates were cut, while the gates
* keep their capacitance and the devices their bias. The other loop stays
* closed.
*
* Reference servo: the pair device MN1 senses IREF.
* IX servo: the level shift MLS and the slow pair device MN1S sense IX.

.param ix    = 64n
.param iref  = 100n

* ----------------------------------------------------------------------------
* Supply, enable and pin sinks
* ----------------------------------------------------------------------------

vsupply  supply  0        {vdd}
rsupply  supply  vdd      1
vlogic   vlogic  0        {vdd}

ven      en_src  0        {vdd}
xinv1p   en_mid  en_src   vlogic  vlogic  sg13_lv_pmos w=0.5u l=0.13u ng=1
xinv1n   en_mid  en_src   0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv2p   en      en_mid   vlogic  vlogic  sg13_lv_pmos w=0.5u l=0.13u ng=1
xinv2n   en      en_mid   0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1

iref_in  vlogic  ref_diode {iref}
xrefd    ref_diode ref_diode 0 0  sg13_lv_nmos w=1u l=20u ng=1
xrefo    iref_pin  ref_diode 0 0  sg13_lv_nmos w=1u l=20u ng=1
cref     iref_pin  0        1p

ix_in    vlogic  x_diode  {ix}
xxd      x_diode x_diode 0 0      sg13_lv_nmos w=1u l=20u ng=1
xxo      ix_pin  x_diode 0 0      sg13_lv_nmos w=1u l=20u ng=1
cx       ix_pin  0        1p

vyload   iy       0       0.3
xydiode  iyd      iyd     0 0     sg13_lv_nmos w=2u l=2u ng=1
xrcdiode irefc    irefc   0 0     sg13_lv_nmos w=2u l=4u ng=1

xdut vdd 0 en ix_pin iref_pin iy iyd irefc nbm_tl

* Start the operating point from the enabled state, so that the solver does
* not settle with the loop starved and both pins at ground.
.nodeset v(xdut.loop_top)={vdd-0.2} v(xdut.ref_source)={vdd-0.45}
+ v(xdut.loop_gate)={vdd-0.65} v(xdut.x_source)={vdd-0.4}
+ v(iref_pin)={vdd-0.6} v(ix_pin)={vdd-0.6} v(xdut.bias_n)=0.25
+ v(xdut.shift_out)={vdd-0.3} v(xdut.shift_gate)={vdd-0.4}

* ----------------------------------------------------------------------------
* Loop openings
* ----------------------------------------------------------------------------
* Reference: gr adds gm(MN1) (injr - iref_pin) from VDD to the pair tail.
* IX: gl adds gm(MLS) (ix_pin - injx) from the shift output to VSS, and gs
* adds gm(MN1S) (injx - ix_pin) from the slow pair output to its tail.

er       r_base  0        iref_pin 0             1
vtr      injr    r_base   dc 0 ac 0
gr       vdd xdut.ref_tail injr iref_pin         0
ex       x_base  0        ix_pin 0               1
vtx      injx    x_base   dc 0 ac 0
gl       xdut.shift_out 0 ix_pin injx            0
gs       xdut.shift_gate xdut.shift_tail injx ix_pin 0

.control
op
let gm_pair  = @n.xdut.xmn1.nsg13_lv_nmos[gm]
let gm_shift = @n.xdut.xmls.nsg13_lv_pmos[gm]
let gm_slow  = @n.xdut.xmn1s.nsg13_lv_nmos[gm]
alter @gr[gain] = gm_pair
alter @gl[gain] = gm_shift
alter @gs[gain] = gm_slow

* reference servo open
alter vtr acmag = 1
alter vtx acmag = 0
ac dec 40 1 100meg
let loop   = -v(iref_pin)/v(injr)
let gain   = db(loop)
let phase  = 180*cph(loop)/pi
meas ac reference_dc_gain_db  find gain at=1
meas ac reference_ugf_hz      when gain=0 fall=last
meas ac reference_phase_deg   find phase when gain=0 fall=last
let reference_margin_deg = 180 + reference_phase_deg
print reference_margin_deg
set reference_margin = $&reference_margin_deg

* IX servo open
alter vtr acmag = 0
alter vtx acmag = 1
ac dec 40 1 100meg
let loop   = -v(ix_pin)/v(injx)
let gain   = db(loop)
let phase  = 180*cph(loop)/pi
meas ac ix_dc_gain_db         find gain at=1
meas ac ix_ugf_hz             when gain=0 fall=last
meas ac ix_phase_deg          find phase when gain=0 fall=last
let ix_margin_deg = 180 + ix_phase_deg
print ix_margin_deg

let reference = $reference_margin
let ixservo   = ix_margin_deg
let phase_margin_deg = reference*(reference le ixservo) + ixservo*(reference gt ixservo)
print phase_margin_deg
.endc

.end
