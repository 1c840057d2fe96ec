* ring: per-cell delays of the drawn ring over two loops
*==============================================================================
* ring.sp
* Per-cell delays and largest deviation of the drawn ring
*==============================================================================
* Signoff supplies nbm_ring, extracted from the layout with its wiring.

.include $ROOT/build/nbm_bias.spice

*------------------------------------------------------------------------------
* Digital driver, two kit inverters
*------------------------------------------------------------------------------

.subckt bench_driver VDD IN OUT
XMp1 mid IN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMn1 mid IN  0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMp2 OUT mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMn2 OUT mid 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

*------------------------------------------------------------------------------
* Supplies, bias, release and ring
*------------------------------------------------------------------------------
* The bias lines come from the schematic of nbm_bias at the nominal word 27,
* fed by an ideal 100 nA in place of the loop's IREF copy, so the ring loads
* the same lines as in the macro. The ring's own cap_cmim decouple VBP, VBPC
* and VBT to VDD. The tap outputs' wires are drawn, so each carries only the
* 3 fF of the logic input that it drives.

Vsupply  supply   0        {vdd}
Rsupply  supply   vdd_ring 1
Iref     vdd_ring irefc    100n
Xbias    vdd_ring 0 vdd_ring vdd_ring vdd_ring 0 vdd_ring vdd_ring 0 irefc vbp vbpc vbt nbm_bias
Vnrst    nrst_in  0 PWL(0 0 50n 0 50.1n {vdd})
Xdnrst   vdd_ring nrst_in nrst bench_driver

Xring    vdd_ring 0 vbp vbpc vbt nrst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 nbm_ring
Clogic0  t0  0 3f
Clogic1  t1  0 3f
Clogic2  t2  0 3f
Clogic3  t3  0 3f
Clogic4  t4  0 3f
Clogic5  t5  0 3f
Clogic6  t6  0 3f
Clogic7  t7  0 3f
Clogic8  t8  0 3f
Clogic9  t9  0 3f
Clogic10 t10 0 3f
Clogic11 t11 0 3f
Clogic12 t12 0 3f
Clogic13 t13 0 3f
Clogic14 t14 0 3f
Clogic15 t15 0 3f

* A charge tolerance of 0.1 fC, against the default 10 fC, keeps the time step
* small through a cell's decision. With the default, ngspice takes 1 ns steps
* into the regeneration and stops on a too-small time step.

.options chgtol=1e-16

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Cell k's delay is the rise of tap k less the rise of tap k-1, taken at the
* tap outputs, and is printed in ns as loop1_cellk and loop2_cellk. Two loops
* give 31 delays: the first delay after the release runs from the release
* line and not from a tap, and belongs to the release offset, so it is printed
* as first_ns and left out of the mean. The deviation is in LSB, one LSB being
* the mean cell delay.

.control
set num_threads=1
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(nrst) v(supply)
tran 100p 1.5u 0 1n
meas tran supply_v avg v(supply) from=10n to=20n
let half = supply_v / 2
meas tran t_release when v(nrst)=$&half rise=1
let k = 0
while k < 16
  meas tran r1_$&k when v(t$&k)=$&half rise=1 td=55n
  meas tran r2_$&k when v(t$&k)=$&half rise=2 td=55n
  let k = k + 1
end
let delays = vector(31)
let n = 0
let k = 0
while k < 16
  let j = (k + 15) % 16
  if k > 1
    let d = r1_$&k - r1_$&j
  end
  if k = 0
    let d = r1_0 - r1_15
  end
  if k <> 1
    let d_ns = d * 1e9
    echo "loop1_cell$&k = $&d_ns"
    let delays[n] = d
    let n = n + 1
  end
  let k = k + 1
end
let k = 0
while k < 16
  let j = (k + 15) % 16
  if k = 1
    let d = r2_1 - r1_0
  else
    let d = r2_$&k - r2_$&j
  end
  let d_ns = d * 1e9
  echo "loop2_cell$&k = $&d_ns"
  let delays[n] = d
  let n = n + 1
  let k = k + 1
end
let mean = mean(delays)
let dnl = vecmax(abs(delays - mean)) / mean
let mean_ns = mean * 1e9
let first_ns = (r1_1 - t_release) * 1e9
let period_ns = (r2_0 - r1_0) * 1e9
echo "mean_ns = $&mean_ns"
echo "first_ns = $&first_ns"
echo "period_ns = $&period_ns"
echo "dnl_max_lsb = $&dnl"
rusage all
quit
.endc
.end
