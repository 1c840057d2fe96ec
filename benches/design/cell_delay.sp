* cell_delay: one delay cell in a ring of four, trip point, overshoot and delay
*==============================================================================
* cell_delay.sp
* One delay cell: trip point, overshoot, delay and tap release
*==============================================================================

.param dvdd = 0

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
* Supplies and bias
*------------------------------------------------------------------------------
* The cell under test and the source have their own 1 ohm feeds, so their
* currents are read alone. The bias lines come from nbm_bias at the nominal
* word 27, fed by an ideal 100 nA in place of the loop's IREF copy, and carry
* the ring's 0.5 pF decoupling capacitors.

Vsupply  supply    0          {vdd + dvdd}
Rdut     supply    vdd_dut    1
Vprobe   vdd_dut   vdd_cell   0
Rsource  supply    vdd_src    1
Vsource  vdd_src   vdd_source 0
Rrest    supply    vdd_rest   1
Iref     vdd_rest  irefc      100n
Xbias    vdd_rest  0 vdd_rest vdd_rest vdd_rest 0 vdd_rest vdd_rest 0 irefc vbp vbpc vbt nbm_bias
XCvbp    vbp  vdd_rest cap_cmim w=16e-6 l=20.5e-6 m=1
XCvbpc   vbpc vdd_rest cap_cmim w=16e-6 l=20.5e-6 m=1
XCvbt    vbt  vdd_rest cap_cmim w=16e-6 l=20.5e-6 m=1

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------

Vnrst  nrst_in 0 PWL(0 0 50n 0 50.1n {vdd + dvdd})
Xdnrst vdd_rest nrst_in nrst bench_driver

*------------------------------------------------------------------------------
* Ring of four cells on one source
*------------------------------------------------------------------------------
* Cell 0 is parked fired in reset and the pulse runs round the four cells.
* Cell 2 is the cell under test, read in the second and third loops. Every
* tap carries a tap buffer and the 28 fF of wiring of a drawn tap net, and
* SRC the 43 fF of the drawn SRC line, as extracted. The ramp's 6.3 fF of
* drawn wiring lies inside the cell and is left out, so tD here runs short
* of the drawn cell's.

Xsource vdd_source 0 vbp vbpc nrst src nrst_b nbm_source
Csrc    src 0 43f
*       VDD      VSS VBT SRC NRST NRST_B LAUNCH   ARM      PREV NEXT TAP
X0      vdd_rest 0   vbt src nrst nrst_b vdd_rest 0        tap3 tap1 tap0 nbm_cell
X1      vdd_rest 0   vbt src nrst nrst_b 0        vdd_rest tap0 tap  tap1 nbm_cell
X2      vdd_cell 0   vbt src nrst nrst_b 0        vdd_rest tap1 tap3 tap  nbm_cell
X3      vdd_rest 0   vbt src nrst nrst_b 0        vdd_rest tap  tap0 tap3 nbm_cell
Xbuf0   vdd_rest 0 tap0 out0 nbm_tapbuf
Xbuf1   vdd_rest 0 tap1 out1 nbm_tapbuf
Xbuf2   vdd_rest 0 tap  out2 nbm_tapbuf
Xbuf3   vdd_rest 0 tap3 out3 nbm_tapbuf
Cwire0  tap0 0 28f
Cwire1  tap1 0 28f
Cwire2  tap  0 28f
Cwire3  tap3 0 28f

*------------------------------------------------------------------------------
* Slow-ramp cell for the static trip point
*------------------------------------------------------------------------------
* An ideal 20 nA, switched on after the release, ramps this cell at about
* 0.5 mV/ns, near the neuron's slope at 128 nA, so its trip point is the
* static one that the neuron sees.

Islow   vdd_rest slow_src PWL(0 0 55n 0 56n 20n)
Xslow   vdd_rest 0 vbt slow_src nrst nrst_b 0 vdd_rest vdd_rest 0 slow_tap nbm_cell
Cslow   slow_tap 0 10f

.options method=gear reltol=1e-4 chgtol=1e-16

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* The delay is the second-loop time from the tap rise of cell 1 to that of
* cell 2, and IC is the source's supply current averaged over that delay.
* VOPEN is the ramp where TAP rises through half the supply, one gate before
* the switch drive falls and before the switch's charge kicks the ramp, and
* the ramp's peak in the same loop is printed beside it. The static VTR is
* the slow cell's ramp where its trip node crosses half the supply, read as
* in the neuron bench. cd_ff is the charge IC tD over the VOPEN read at the
* half rise, and vtr_per_pc is VTR over that charge, the ratio that the code
* follows and that the cell_ratio rows score.
* The trip current is the load's charge in one cell event over tD, the ring's
* mean, since one cell fires every tD; cell_ua is the same for the cell's
* whole supply, and ring_uw adds the source. The load current is read in the
* slow cell as its trip node starts to fall. The tap release is the fall of
* cell 2's TAP after its NEXT rises, in cell delays. The source headroom is
* read as the trip node starts to fall. SRC is read in reset and at its peak,
* and the first cell's delay runs from the release to the first rise of cell
* 1's tap, in cell delays.

.control
save v(nrst) v(tap) v(tap1) v(tap3) v(x2.ramp) v(x2.trip)
+ v(xslow.ramp) v(xslow.trip) v(xsource.source_drain) v(src) i(vsource)
+ v(supply) i(vprobe) @n.x2.xmload.nsg13_lv_pmos[ids] @n.xslow.xmload.nsg13_lv_pmos[ids]
tran 10p 1.8u 0 0.5n
meas tran supply_v   avg v(supply) from=10n to=20n
let half = supply_v / 2
let edge = 0.9 * supply_v
meas tran t_start    when v(nrst)=$&half rise=1
meas tran t_first    when v(tap1)=$&half rise=1
meas tran t_tap1     when v(tap1)=$&half rise=2
meas tran t_tap      when v(tap)=$&half rise=2
meas tran t_tap3     when v(tap3)=$&half rise=2
meas tran t_release  when v(tap)=$&half fall=2
meas tran t_next     when v(tap1)=$&half rise=3
meas tran v_open     find v(x2.ramp) when v(tap)=$&half rise=2
meas tran v_static   find v(xslow.ramp) when v(xslow.trip)=$&half fall=1
meas tran i_source   avg i(vsource) from=t_tap1 to=t_tap
meas tran q_trip     integ @n.x2.xmload.nsg13_lv_pmos[ids] from=t_tap1 to=t_next
meas tran q_cell     integ i(vprobe) from=t_tap1 to=t_next
meas tran i_load     find @n.xslow.xmload.nsg13_lv_pmos[ids] when v(xslow.trip)=$&edge fall=1
meas tran v_source   find v(xsource.source_drain) when v(x2.trip)=$&edge fall=2
meas tran v_drain    find v(src) when v(x2.trip)=$&edge fall=2
meas tran v_peak     max v(src) from=t_tap1 to=t_tap3
meas tran v_top      max v(x2.ramp) from=t_tap1 to=t_next
meas tran v_hold     find v(src) at=45n
let td_ns        = (t_tap - t_tap1) * 1e9
let ic_ua        = abs(i_source) * 1e6
let vtr          = v_static
let vopen        = v_open
let ramp_peak    = v_top
let overshoot_pc = (v_open - v_static) / v_static * 100
let vtr_over_vopen = v_static / v_open
let cd_ff        = ic_ua * td_ns / v_open
let vtr_per_pc   = v_static / (ic_ua * td_ns) * 1000
let release_td   = (t_release - t_tap3) / (t_tap - t_tap1)
let trip_ua      = abs(q_trip) / (t_tap - t_tap1) * 1e6
let cell_ua      = abs(q_cell) / (t_tap - t_tap1) * 1e6
let ring_uw      = (ic_ua + cell_ua) * supply_v
let load_ua      = abs(i_load) * 1e6
let vsd_source   = supply_v - v_source
let vsd_cascode  = v_source - v_drain
let src_peak     = v_peak
let src_hold     = v_hold
let first_td     = (t_first - t_start) / (t_tap - t_tap1)
echo "vtr = $&vtr"
echo "vopen = $&vopen"
echo "ramp_peak = $&ramp_peak"
echo "overshoot_pc = $&overshoot_pc"
echo "vtr_over_vopen = $&vtr_over_vopen"
echo "td_ns = $&td_ns"
echo "ic_ua = $&ic_ua"
echo "cd_ff = $&cd_ff"
echo "vtr_per_pc = $&vtr_per_pc"
echo "release_td = $&release_td"
echo "trip_ua = $&trip_ua"
echo "load_ua = $&load_ua"
echo "cell_ua = $&cell_ua"
echo "ring_uw = $&ring_uw"
echo "vsd_source = $&vsd_source"
echo "vsd_cascode = $&vsd_cascode"
echo "src_peak = $&src_peak"
echo "src_hold = $&src_hold"
echo "first_td = $&first_td"
rusage all
quit
.endc
.end
