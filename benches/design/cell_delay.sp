* cell_delay: one delay cell in a chain, ramp time, fixed delay and trip point
*==============================================================================
* cell_delay.sp
* One delay cell: ramp, fixed delay and trip point
*==============================================================================

.param dvdd = 0
.param vcas = 0.2

*------------------------------------------------------------------------------
* Bench bias replica of the bias contract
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
* Supplies
*------------------------------------------------------------------------------
* The cell under test and the source have their own 1 ohm feeds, so their
* currents are read alone.

Vsupply  supply    0          {vdd + dvdd}
Rdut     supply    vdd_dut    1
Vprobe   vdd_dut   vdd_cell   0
Rsource  supply    vdd_src    1
Vsource  vdd_src   vdd_source 0
Rrest    supply    vdd_rest   1
Xbias    vdd_rest  vbp vbpc   bench_bias

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------

Vnrst  nrst_in 0 PWL(0 0 50n 0 50.1n {vdd + dvdd})
Xdnrst vdd_rest nrst_in nrst bench_driver

*------------------------------------------------------------------------------
* Chain of four cells on one source
*------------------------------------------------------------------------------
* Cell 0 is held fired in reset and cell 1 starts from the release, as in the
* ring. Cell 2 is the cell under test, with the handoffs from cell 1 and to
* cell 3 on a shared source. Every tap carries two estimated 5 fF wires and a
* tap buffer, and SRC carries the estimated 20 fF trunk of the ring.

Xsource vdd_source 0 vbp vbpc nrst src nbm_source
Csrc    src 0 20f
X0      vdd_rest 0 vbp src nrst vdd_rest 0 tap1 tap0 nbm_cell
X1      vdd_rest 0 vbp src nrst 0    tap0 tap  tap1 nbm_cell
X2      vdd_cell 0 vbp src nrst 0    tap1 tap3 tap  nbm_cell
X3      vdd_rest 0 vbp src nrst 0    tap  0    tap3 nbm_cell
Xbuf1   vdd_rest 0 tap1 out1 nbm_tapbuf
Xbuf2   vdd_rest 0 tap  out2 nbm_tapbuf
Xbuf3   vdd_rest 0 tap3 out3 nbm_tapbuf
Cwire1  tap1 0 10f
Cwire2  tap  0 10f
Cwire3  tap3 0 10f

*------------------------------------------------------------------------------
* Slow-ramp cell for the static trip point
*------------------------------------------------------------------------------
* An ideal 20 nA ramps this cell at about 0.4 mV/ns, near the neuron's slope
* at 128 nA, so its trip point is the static one that the neuron sees.

Islow   vdd_rest slow_src 20n
Xslow   vdd_rest 0 vbp slow_src nrst 0 vdd_rest 0 slow_tap nbm_cell
Cslow   slow_tap 0 10f

.options method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* The delay is taken between the tap rises of cells 1 and 2. The charge that
* SRC holds is the same at both handoffs, so tD = CD vopen / IC, with vopen
* the ramp at which the trip node opens the switch, read at the tap rise. The
* ramp time is CD times the static trip point over IC, and t0 is the rest.
* Trip points are read where the trip node crosses half the supply. The
* source headroom is read as the trip node starts to fall, with the peak that
* SRC reaches while it floats between two cells.

.control
save v(tap) v(tap1) v(tap3) v(x2.ramp) v(x2.trip) v(xslow.ramp) v(xslow.trip)
+ v(xsource.source_drain) v(src) i(vprobe) i(vsource) v(supply)
tran 10p 2.5u 0 0.5n
meas tran supply_v  avg v(supply) from=10n to=20n
let half = supply_v / 2
meas tran t_tap1    when v(tap1)=$&half rise=1
meas tran t_tap     when v(tap)=$&half rise=1
meas tran t_tap3    when v(tap3)=$&half rise=1
meas tran t_clear   when v(tap)=$&half fall=1
meas tran v_open    find v(x2.ramp) when v(tap)=$&half rise=1
meas tran v_trip    find v(x2.ramp) when v(x2.trip)=$&half fall=1
meas tran v_static  find v(xslow.ramp) when v(xslow.trip)=$&half fall=1
meas tran i_source  avg i(vsource) from=60n to=70n
let t_load1 = t_tap + 3n
let t_load2 = t_tap + 8n
meas tran i_fired   avg i(vprobe) from=$&t_load1 to=$&t_load2
let edge = 0.9 * supply_v
meas tran v_source  find v(xsource.source_drain) when v(x2.trip)=$&edge fall=1
meas tran v_drain   find v(src) when v(x2.trip)=$&edge fall=1
meas tran v_peak    max v(src) from=$&t_tap1 to=$&t_tap
let td_ns       = (t_tap - t_tap1) * 1e9
let ic_ua       = i_source * 1e6
let cd_ff       = i_source * (t_tap - t_tap1) / v_open * 1e15
let tramp_ns    = td_ns * v_static / v_open
let t0_ns       = td_ns - tramp_ns
let vtrip       = v_trip
let vopen       = v_open
let vtrip_static = v_static
let trip_ua     = i_fired * 1e6
let vsd_source  = supply_v - v_source
let vsd_cascode = v_source - v_drain
let clear_ns    = (t_clear - t_tap3) * 1e9
let src_peak    = v_peak
echo "td_ns = $&td_ns"
echo "tramp_ns = $&tramp_ns"
echo "t0_ns = $&t0_ns"
echo "vtrip = $&vtrip"
echo "vopen = $&vopen"
echo "vtrip_static = $&vtrip_static"
echo "ic_ua = $&ic_ua"
echo "cd_ff = $&cd_ff"
echo "trip_ua = $&trip_ua"
echo "vsd_source = $&vsd_source"
echo "vsd_cascode = $&vsd_cascode"
echo "clear_ns = $&clear_ns"
echo "src_peak = $&src_peak"
set static_first = $&vtrip_static
set supply_first = $&supply_v
alterparam dvdd = 0.05
reset
tran 10p 2.5u 0 0.5n
meas tran supply_up   avg v(supply) from=10n to=20n
let half_up = supply_up / 2
meas tran v_static_up find v(xslow.ramp) when v(xslow.trip)=$&half_up fall=1
let trip_supply_mv_per_mv = (v_static_up - $static_first) / (supply_up - $supply_first)
echo "trip_supply_mv_per_mv = $&trip_supply_mv_per_mv"
rusage all
quit
.endc
.end
