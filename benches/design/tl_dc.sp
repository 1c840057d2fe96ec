nbm_tl loop operating point
* ============================================================================
* tl_dc.sp
* Translinear loop node levels, error and its drift
* ============================================================================
* The deck runs the loop twice, at the run's supply and temperature and then
* at 1.2 V and 27 C on the same process, where the trim is set. The change
* of the law error between the two is the drift that no trim removes.

.param ix    = 64n
.param iref  = 100n
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

vsupply  supply   0        {vdd}
rsupply  supply   vdd_in   1
vmdd     vdd_in   vdd      0

ven      en_src   0        pwl(0 0 1u 0 1.001u {vdd})
xinv1p   en_mid   en_src   vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1
xinv1n   en_mid   en_src   0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv2p   en       en_mid   vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1
xinv2n   en       en_mid   0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Exact pin sinks
* ----------------------------------------------------------------------------
* Each sink takes its exact current once its pin is above about 50 mV. The
* tanh lets a pin rest near ground while EN is low, where an ideal source
* would drive it far below VSS.

bxsink   x_sink   0        i = {ix}   * tanh(v(x_sink)   / 10m)
vmx      ix_pin   x_sink   0
cx       ix_pin   0        1p
brsink   ref_sink 0        i = {iref} * tanh(v(ref_sink) / 10m)
vmref    iref_pin ref_sink 0
cref     iref_pin 0        1p

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* IY into the neuron node held at 0.3 V, IYD into the discharge mirror diode,
* IREFC into the bias array input diode.

vmy      iy       y_load   0
vyload   y_load   0        0.3
vmyd     iyd      yd_load  0
xydiode  yd_load  yd_load  0 0     sg13_lv_nmos w=2u l=2u ng=1
vmrc     irefc    rc_load  0
xrcdiode rc_load  rc_load  0 0     sg13_lv_nmos w=2u l=4u ng=1

xdut vdd 0 en ix_pin iref_pin iy iyd irefc nbm_tl

* ----------------------------------------------------------------------------
* Operating points from transients
* ----------------------------------------------------------------------------
* A servo margin is the drain-source voltage above saturation, vsat of the
* device model. A negative margin is a servo device in triode. Every node is
* printed against VDD, and the pins also against VSS.

.control
define law(x, y, r) x*y/(r*r) - 1

* run point
save v(vdd) v(iref_pin) v(ix_pin) i(vmdd) i(vmref) i(vmx) i(vmy) i(vmyd) i(vmrc)
+ v(xdut.loop_top) v(xdut.ref_source) v(xdut.loop_gate) v(xdut.x_source)
+ v(xdut.y_drain) v(xdut.yd_drain) v(xdut.cascode_bias) v(xdut.pin_level)
+ v(xdut.shift_out)
+ @n.xdut.xmt.nsg13_lv_nmos[vsat]   @n.xdut.xms.nsg13_lv_pmos[vsat]
+ @n.xdut.xmls.nsg13_lv_pmos[vsat]  @n.xdut.xmlb.nsg13_lv_pmos[vsat]
+ @n.xdut.xmn1.nsg13_lv_nmos[vsat]  @n.xdut.xmn2.nsg13_lv_nmos[vsat]
+ @n.xdut.xmnt.nsg13_lv_nmos[vsat]  @n.xdut.xmn1s.nsg13_lv_nmos[vsat]
+ @n.xdut.xmnts.nsg13_lv_nmos[vsat]
tran 50n 41u

let error = law(i(vmx), i(vmy), i(vmref))
meas tran law_error           find error        at=40u
meas tran law_error_at_20us   find error        at=21u
meas tran ix_actual           find i(vmx)       at=40u
meas tran iref_actual         find i(vmref)     at=40u
meas tran iy                  find i(vmy)       at=40u
meas tran iyd                 find i(vmyd)      at=40u
meas tran irefc               find i(vmrc)      at=40u
meas tran supply_current      find i(vmdd)      at=40u
meas tran v_ix_pin            find v(ix_pin)    at=40u
meas tran v_iref_pin          find v(iref_pin)  at=40u
let below = v(vdd) - v(ix_pin)
meas tran vdd_minus_ix_pin    find below        at=40u
let below = v(vdd) - v(iref_pin)
meas tran vdd_minus_iref_pin  find below        at=40u
foreach node loop_top ref_source loop_gate x_source y_drain yd_drain cascode_bias pin_level shift_out
  let below = v(vdd) - v(xdut.$node)
  meas tran vdd_minus_$node find below at=40u
end

* servo margins
meas tran margin_top_follower find @n.xdut.xmt.nsg13_lv_nmos[vsat]  at=40u
meas tran margin_x_feed       find @n.xdut.xms.nsg13_lv_pmos[vsat]  at=40u
meas tran margin_x_shift      find @n.xdut.xmls.nsg13_lv_pmos[vsat] at=40u
meas tran margin_x_shift_bias find @n.xdut.xmlb.nsg13_lv_pmos[vsat] at=40u
meas tran margin_x_pair       find @n.xdut.xmn1s.nsg13_lv_nmos[vsat] at=40u
meas tran margin_x_tail       find @n.xdut.xmnts.nsg13_lv_nmos[vsat] at=40u
meas tran margin_ref_pair_in  find @n.xdut.xmn1.nsg13_lv_nmos[vsat] at=40u
meas tran margin_ref_pair_out find @n.xdut.xmn2.nsg13_lv_nmos[vsat] at=40u
meas tran margin_ref_tail     find @n.xdut.xmnt.nsg13_lv_nmos[vsat] at=40u
set run_error = $&law_error

* trim point, same process
alterparam vdd = 1.2
reset
option temp = 27
save i(vmref) i(vmx) i(vmy)
tran 50n 41u
let error = law(i(vmx), i(vmy), i(vmref))
meas tran law_error_trim_point find error at=40u
let law_error_change = $run_error - law_error_trim_point
print law_error_change
.endc

.end
