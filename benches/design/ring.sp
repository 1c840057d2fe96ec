* ring: loop period and per-cell delays of nbm_ring
*==============================================================================
* ring.sp
* Ring loop period and per-cell delays
*==============================================================================

.include $ROOT/spice/nbm_ring.spice

.param vcas = 0.2

*------------------------------------------------------------------------------
* Bench bias replica and driver
*------------------------------------------------------------------------------
* VBP is a diode-connected unit carrying an ideal 98 nA. VBPC sits a fixed
* step below VBP. Both lines carry 2 pF to VDD, the decoupling of the trunks.

.subckt bench_bias VDD VBP VBPC
XMdiode  VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibias    VBP 0   98n
Bcascode VBPC 0  V = V(VBP) - vcas
Cbp      VBP VDD 2p
Cbpc     VBPC VDD 2p
.ends

.subckt bench_driver VDD IN OUT
XMp1 mid IN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMn1 mid IN  0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMp2 OUT mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMn2 OUT mid 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

*------------------------------------------------------------------------------
* Supplies, stimulus and ring
*------------------------------------------------------------------------------
* Each tap output carries one logic input (3 fF) and an estimated 20 fF wire.

Vsupply  supply   0        {vdd}
Rsupply  supply   vdd_ring 1
Xbias    vdd_ring vbp vbpc bench_bias
Vnrst    nrst_in  0 PWL(0 0 50n 0 50.1n {vdd})
Xdnrst   vdd_ring nrst_in nrst bench_driver

Xring    vdd_ring 0 vbp vbpc nrst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 nbm_ring
Ctap0  t0  0 23f
Ctap1  t1  0 23f
Ctap2  t2  0 23f
Ctap3  t3  0 23f
Ctap4  t4  0 23f
Ctap5  t5  0 23f
Ctap6  t6  0 23f
Ctap7  t7  0 23f
Ctap8  t8  0 23f
Ctap9  t9  0 23f
Ctap10 t10 0 23f
Ctap11 t11 0 23f
Ctap12 t12 0 23f
Ctap13 t13 0 23f
Ctap14 t14 0 23f
Ctap15 t15 0 23f

.options method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Cell k's delay is the rise of tap k less the rise of tap k-1. The second
* loop is printed per cell, and the spread covers both loops except cell 1's
* first delay, which starts at the release and is printed as first_ns.

.control
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(nrst) v(supply)
tran 100p 680n 0 1n
meas tran supply_v avg v(supply) from=10n to=20n
let half = supply_v / 2
meas tran t_release when v(nrst)=$&half rise=1
let k = 0
while k < 16
  meas tran r1_$&k when v(t$&k)=$&half rise=1 td=55n
  meas tran r2_$&k when v(t$&k)=$&half rise=2 td=55n
  let k = k + 1
end
let period_ns = (r2_0 - r1_0) * 1e9
let first_ns  = (r1_1 - t_release) * 1e9
echo "period_ns = $&period_ns"
echo "first_ns = $&first_ns"
let dmax = 0
let dmin = 1
let k = 0
while k < 16
  let j = (k + 15) % 16
  if k = 0
    let d = r2_0 - r2_15
  else
    if k = 1
      let d = r2_1 - r1_0
    else
      let d = r2_$&k - r2_$&j
    end
  end
  let d_ns = d * 1e9
  echo "d$&k = $&d_ns"
  if d > dmax
    let dmax = d
  end
  if d < dmin
    let dmin = d
  end
  if k > 1
    let e = r1_$&k - r1_$&j
  else
    let e = r1_0 - r1_15
  end
  if k = 1
    let e = d
  end
  if e > dmax
    let dmax = e
  end
  if e < dmin
    let dmin = e
  end
  let k = k + 1
end
let spread_ns = (dmax - dmin) * 1e9
echo "spread_ns = $&spread_ns"
rusage all
quit
.endc
.end
