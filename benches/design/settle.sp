nbm_tl and nbm_bias start-up settling
* ============================================================================
* settle.sp
* Loop and trim array settling after enable
* ============================================================================

.param ix    = 16n
.param iref  = 100n
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply ramp and enable
* ----------------------------------------------------------------------------
* The supply ramps from 0 in 5 us and EN rises at 6 us through two kit
* inverters on the same supply.

vsupply  supply  0        pwl(0 0 5u {vdd})
rsupply  supply  vdd_in   1
vmdd     vdd_in  vdd      0

ven      en_src  0        pwl(0 0 6u 0 6.001u {vdd})
xinv1p   en_mid  en_src   vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1
xinv1n   en_mid  en_src   0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv2p   en      en_mid   vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1
xinv2n   en      en_mid   0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Exact pin sinks
* ----------------------------------------------------------------------------
* Each sink takes its exact current once its pin is above about 50 mV, and
* the tanh lets a pin rest near ground while the macro is off.

bxsink   ix_pin   0        i = {ix}   * tanh(v(ix_pin)   / 10m)
cx       ix_pin   0        1p
brsink   iref_pin 0        i = {iref} * tanh(v(iref_pin) / 10m)
cref     iref_pin 0        1p

* ----------------------------------------------------------------------------
* Loop and trim array at word 27
* ----------------------------------------------------------------------------

vmy      iy       y_load  0
vyload   y_load   0       0.3
vmyd     iyd      yd_load 0
xydiode  yd_load  yd_load 0 0     sg13_lv_nmos w=2u l=2u ng=1

xloop    vdd 0 en ix_pin iref_pin iy iyd irefc  nbm_tl
xbias    vdd 0 en vdd vdd 0 vdd vdd 0 irefc vbp vbpc vbt nbm_bias

* ----------------------------------------------------------------------------
* One ten-unit cell source into 0.5 V
* ----------------------------------------------------------------------------

xsource  source_mid vbp  vdd        vdd  sg13_lv_pmos  w=10u l=4u   ng=10 m=1
+        as=2.2p ad=1.9p ps=16.4u pd=13.8u
xcascode cell       vbpc source_mid vdd  sg13_lv_pmos  w=10u l=0.5u ng=10 m=1
+        as=2.2p ad=1.9p ps=16.4u pd=13.8u
vmc      cell     c_load  0
vcload   c_load   0       0.5

* ----------------------------------------------------------------------------
* Errors at the first START against the settled values
* ----------------------------------------------------------------------------

.control
save i(vmy) i(vmc) v(iref_pin) v(ix_pin) v(irefc)
tran 20n 60u 0 50n

meas tran iy_start   find i(vmy) at=26u
meas tran iy_final   find i(vmy) at=60u
meas tran ic_start   find i(vmc) at=26u
meas tran ic_final   find i(vmc) at=60u
meas tran v_iref_pin find v(iref_pin) at=60u
meas tran v_ix_pin   find v(ix_pin) at=60u
meas tran v_irefc    find v(irefc) at=60u

let iy_settle_pct = 100 * (iy_start / iy_final - 1)
let ic_settle_pct = 100 * (ic_start / ic_final - 1)
print iy_settle_pct ic_settle_pct
.endc

.end
