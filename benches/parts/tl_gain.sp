nbm_tl loop gain at 128 nA
* ============================================================================
* tl_gain.sp
* Translinear ratio at 128 nA for mismatch runs
* ============================================================================

.param ix    = 128n
.param iref  = 100n
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, enable and pin sinks
* ----------------------------------------------------------------------------

vsupply  supply  0        {vdd}
rsupply  supply  vdd      1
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
* Nominal loads
* ----------------------------------------------------------------------------

vmy      iy       y_load  0
vyload   y_load   0       0.3
xydiode  iyd      iyd     0 0     sg13_lv_nmos w=2u l=2u ng=1
xrcdiode irefc    irefc   0 0     sg13_lv_nmos w=2u l=4u ng=1

xdut vdd 0 en ix_pin iref_pin iy iyd irefc nbm_tl

.control
save i(vmref) i(vmx) i(vmy)
tran 100n 25u
let ratio = i(vmx)*i(vmy)/(i(vmref)*i(vmref))
meas tran tl_ratio find ratio at=25u
.endc

.end
