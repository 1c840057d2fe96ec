nbm_tl servo loop gains
* ============================================================================
* tl_loop.sp
* Loop gain and phase margin of both servos
* ============================================================================
* Each loop is opened at the gate of its feedback device without touching
* the netlist. An external transconductor of that device's own gm, read from
* the operating point, hands the device's gate control to a node inj. That
* node follows the gate through a unity buffer, so the transconductor is idle
* at DC and the loop stays closed. A test source in series with the buffer
* then drives the device as if its gate were cut, while the gate keeps its
* capacitance and the device its bias. The other loop stays closed.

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

* Start the operating point from the enabled state. Without these the
* solver can settle with the follower cut off and both drains floating.
.nodeset v(xdut.ref_source)={vdd-0.2} v(xdut.loop_gate)={vdd-0.4}
+ v(xdut.ref_drain)={vdd-0.6} v(xdut.x_source)={vdd-0.2} v(ix_pin)={vdd-0.45}

* ----------------------------------------------------------------------------
* Loop openings
* ----------------------------------------------------------------------------
* Flipped follower: MS (gate on the IX pin) feeds x_source.
* Reference follower: MF (gate ref_drain) drives loop_gate.

ex       x_base   0       ix_pin 0               1
vtx      injx     x_base  dc 0 ac 0
gx       0 xdut.x_source  ix_pin injx            0
er       r_base   0       xdut.ref_drain 0       1
vtr      injr     r_base  dc 0 ac 0
gr       0 xdut.loop_gate injr xdut.ref_drain    0

.control
op
let gm_flipped   = @n.xdut.xms.nsg13_lv_pmos[gm]
let gm_follower  = @n.xdut.xmf.nsg13_lv_pmos[gm]
alter @gx[gain] = gm_flipped
alter @gr[gain] = gm_follower

* flipped follower open
alter vtx acmag = 1
alter vtr acmag = 0
ac dec 40 1 100meg
let loop   = -v(ix_pin)/v(injx)
let gain   = db(loop)
let phase  = 180*cph(loop)/pi
meas ac flipped_dc_gain_db  find gain at=1
meas ac flipped_ugf_hz      when gain=0 fall=last
meas ac flipped_phase_deg   find phase when gain=0 fall=last
let flipped_margin_deg = 180 + flipped_phase_deg
print flipped_margin_deg
set flipped_margin = $&flipped_margin_deg

* reference follower open
alter vtx acmag = 0
alter vtr acmag = 1
ac dec 40 1 100meg
let loop   = -v(xdut.ref_drain)/v(injr)
let gain   = db(loop)
let phase  = 180*cph(loop)/pi
meas ac follower_dc_gain_db find gain at=1
meas ac follower_ugf_hz     when gain=0 fall=last
meas ac follower_phase_deg  find phase when gain=0 fall=last
let follower_margin_deg = 180 + follower_phase_deg
print follower_margin_deg

let flipped = $flipped_margin
let follower = follower_margin_deg
let phase_margin_deg = flipped*(flipped le follower) + follower*(flipped gt follower)
print phase_margin_deg
.endc

.end
