* ring: cell delay over sixteen loops, first and last loop, first cell
*==============================================================================
* ring.sp
* Ring delay over a full-scale run of sixteen loops
*==============================================================================

* Signoff supplies nbm_ring, extracted from its layout with its wiring.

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
* Supplies, bias, stimulus and ring
*------------------------------------------------------------------------------
* The bias lines come from nbm_bias at the nominal word 27, fed by an ideal
* 100 nA in place of the loop's IREF copy, so the ring loads the same lines
* as in the macro. Each tap output carries one logic input (3 fF), since
* its wire is drawn.

Vsupply  supply   0        {vdd}
Rsupply  supply   vdd_ring 1
Iref     vdd_ring irefc    100n
Xbias    vdd_ring 0 vdd_ring vdd_ring vdd_ring 0 vdd_ring vdd_ring 0 irefc vbp vbpc vbt nbm_bias
Vnrst    nrst_in  0 PWL(0 0 50n 0 50.1n {vdd})
Xdnrst   vdd_ring nrst_in nrst bench_driver

Xring    vdd_ring 0 vbp vbpc vbt nrst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 nbm_ring
Ctap0  t0  0 3f
Ctap1  t1  0 3f
Ctap2  t2  0 3f
Ctap3  t3  0 3f
Ctap4  t4  0 3f
Ctap5  t5  0 3f
Ctap6  t6  0 3f
Ctap7  t7  0 3f
Ctap8  t8  0 3f
Ctap9  t9  0 3f
Ctap10 t10 0 3f
Ctap11 t11 0 3f
Ctap12 t12 0 3f
Ctap13 t13 0 3f
Ctap14 t14 0 3f
Ctap15 t15 0 3f

* A charge tolerance of 0.1 fC, against the default 10 fC, keeps the time step
* small through a cell's decision. With the default, ngspice takes 1 ns steps
* into the regeneration and stops on a too-small time step.

.options method=gear reltol=1e-4 chgtol=1e-16

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* A loop runs from one rise of tap 0 to the next, and the first loop from the
* release, so each loop's cell delay is its time over 16. The first cell's
* delay runs from the release to the first rise of tap 1, and the spread is
* that of the sixteen cell delays of the second loop.

.control
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(nrst) v(supply)
tran 100p 6.3u 0 1n
meas tran supply_v avg v(supply) from=10n to=20n
let half = supply_v / 2
meas tran t_release when v(nrst)=$&half rise=1
meas tran t_first   when v(t1)=$&half rise=1
let k = 1
while k < 17
  meas tran loop_$&k when v(t0)=$&half rise=$&k td=55n
  let k = k + 1
end
let first_loop_ns = (loop_1 - t_release) / 16 * 1e9
let last_loop_ns  = (loop_16 - loop_15) / 16 * 1e9
let loop_change_pc = (last_loop_ns - first_loop_ns) / first_loop_ns * 100
let second_loop_ns = (loop_2 - loop_1) / 16 * 1e9
let first_cell_ns = (t_first - t_release) * 1e9
let first_cell_td = first_cell_ns / second_loop_ns
let dmax = 0
let dmin = 1
let k = 1
while k < 16
  let j = k - 1
  if k = 1
    meas tran r_a when v(t0)=$&half rise=1 td=55n
  else
    meas tran r_a when v(t$&j)=$&half rise=2
  end
  meas tran r_b when v(t$&k)=$&half rise=2
  let d = r_b - r_a
  if d > dmax
    let dmax = d
  end
  if d < dmin
    let dmin = d
  end
  let k = k + 1
end
meas tran r_a when v(t15)=$&half rise=2
let d = loop_2 - r_a
if d > dmax
  let dmax = d
end
if d < dmin
  let dmin = d
end
let spread_ns = (dmax - dmin) * 1e9
echo "first_loop_ns = $&first_loop_ns"
echo "last_loop_ns = $&last_loop_ns"
echo "loop_change_pc = $&loop_change_pc"
echo "second_loop_ns = $&second_loop_ns"
echo "first_cell_ns = $&first_cell_ns"
echo "first_cell_td = $&first_cell_td"
echo "spread_ns = $&spread_ns"
rusage all
quit
.endc
.end
