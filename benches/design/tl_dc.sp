nbm_tl loop operating point
* ============================================================================
* tl_dc.sp
* Translinear loop node levels and error
* ============================================================================

.param ix    = 64n
.param iref  = 100n
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, enable and pin sinks
* ----------------------------------------------------------------------------

vsupply  supply  0        {vdd}
rsupply  supply  vdd_in   1
vmdd     vdd_in  vdd      0
vlogic   vlogic  0        {vdd}

ven      en_src  0        pwl(0 0 1u 0 1.001u {vdd})
xinv1p   en_mid  en_src   vlogic  vlogic  sg13_lv_pmos w=0.5u l=0.13u ng=1
xinv1n   en_mid  en_src   0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv2p   en      en_mid   vlogic  vlogic  sg13_lv_pmos w=0.5u l=0.13u ng=1
xinv2n   en      en_mid   0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1

iref_in  vlogic  ref_diode {iref}
xrefd    ref_diode ref_diode 0 0  sg13_lv_nmos w=1u l=20u ng=1
xrefo    ref_sink  ref_diode 0 0  sg13_lv_nmos w=1u l=20u ng=1
vmref    iref_pin  ref_sink 0
cref     iref_pin  0        1p

ix_in    vlogic  x_diode  {ix}
xxd      x_diode x_diode 0 0      sg13_lv_nmos w=1u l=20u ng=1
xxo      x_sink  x_diode 0 0      sg13_lv_nmos w=1u l=20u ng=1
vmx      ix_pin  x_sink   0
cx       ix_pin  0        1p

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* IY into the neuron node held at 0.3 V, IYD into the discharge mirror diode,
* IREFC into the bias array input diode.

vmy      iy       y_load  0
vyload   y_load   0       0.3
vmyd     iyd      yd_load 0
xydiode  yd_load  yd_load 0 0     sg13_lv_nmos w=2u l=2u ng=1
vmrc     irefc    rc_load 0
xrcdiode rc_load  rc_load 0 0     sg13_lv_nmos w=2u l=4u ng=1

xdut vdd 0 en ix_pin iref_pin iy iyd irefc nbm_tl

* ----------------------------------------------------------------------------
* Operating point from a transient
* ----------------------------------------------------------------------------

.control
save v(vdd) v(iref_pin) v(ix_pin) i(vmdd) i(vmref) i(vmx) i(vmy) i(vmyd) i(vmrc)
+ v(xdut.ref_source) v(xdut.loop_gate) v(xdut.x_source) v(xdut.ref_drain)
+ v(xdut.y_drain) v(xdut.yd_drain) v(xdut.cascode_bias)
tran 50n 41u

let error = i(vmx)*i(vmy)/(i(vmref)*i(vmref)) - 1
meas tran tl_error          find error   at=40u
meas tran tl_error_at_20us  find error   at=21u
meas tran ix_actual         find i(vmx)  at=40u
meas tran iref_actual       find i(vmref) at=40u
meas tran iy                find i(vmy)  at=40u
meas tran iyd               find i(vmyd) at=40u
meas tran irefc             find i(vmrc) at=40u
meas tran supply_current    find i(vmdd) at=40u
meas tran v_iref_pin        find v(iref_pin) at=40u
meas tran v_ix_pin          find v(ix_pin) at=40u
let below = v(vdd) - v(ix_pin)
meas tran vdd_minus_ix_pin  find below at=40u

foreach node ref_source loop_gate x_source ref_drain y_drain yd_drain cascode_bias
  let below = v(vdd) - v(xdut.$node)
  meas tran vdd_minus_$node find below at=40u
end
.endc

.end
