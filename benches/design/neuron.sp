* neuron: ramp time, trip point, firing latency, crowbar and free-running duty
*==============================================================================
* neuron.sp
* Neuron trip point, firing latency, crowbar and duty cycle
*==============================================================================
* Run with --at iy=... (amperes), for example 39e-9, 78.125e-9 or 625e-9.

.param dvdd = 0
.csparam iy_amps = {iy}
.csparam tstop = {1.2 * 0.6p * 0.45 / iy + 6 * 0.6p * 0.05 / iy + 200n}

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
* Supplies, bias and stimulus
*------------------------------------------------------------------------------
* VBT comes from nbm_bias at the nominal word 27, fed by an ideal 100 nA in
* place of the loop's IREF copy, with the ring's 0.5 pF on it, as in the cell
* bench.

Vsupply  supply   0        {vdd + dvdd}
Rdut     supply   vdd_dut  1
Vprobe   vdd_dut  vdd_cell 0
Rrest    supply   vdd_rest 1
Iref     vdd_rest irefc    100n
Xbias    vdd_rest 0 vdd_rest vdd_rest vdd_rest 0 vdd_rest vdd_rest 0 irefc vbp vbpc vbt nbm_bias
XCvbt    vbt  vdd_rest cap_cmim w=16e-6 l=20.5e-6 m=1

Vnrst    nrst_in  0 PWL(0 0 100n 0 100.1n {vdd + dvdd})
Xdnrst   vdd_rest nrst_in nrst bench_driver

* Ideal loop outputs: IY into the capacitor node, IYD into the mirror diode.
Iy       vdd_rest iy  {iy}
Iyd      vdd_rest iyd {iy}

*------------------------------------------------------------------------------
* Neuron and its load
*------------------------------------------------------------------------------
* FIRE drives one logic input and an estimated 10 fF wire.

X1       vdd_cell 0 vbt nrst iy iyd fire nbm_neuron
Xlogic   vdd_rest fire fire_logic bench_driver
Cwire    fire 0 10f

.options method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* The trip point is the ramp where the trip node crosses half the supply, as in
* the cell bench, and the firing latency tN0 runs from the ramp crossing it to
* FIRE crossing half the supply. CN is IY times the time from the release to
* that crossing over the trip point. The crowbar is the neuron's supply current
* above its idle level up to 1 ns before FIRE, which leaves out the output
* edge. A second run 50 mV higher gives the trip point's supply sensitivity.

.control
save v(fire) v(nrst) v(iy) v(iyd) v(x1.trip) i(vprobe) v(supply)
tran 1n $&tstop 0 2n
meas tran supply_v  avg v(supply) from=10n to=20n
let half  = supply_v / 2
meas tran t_release when v(nrst)=$&half rise=1
meas tran t_fire    when v(fire)=$&half rise=1
meas tran v_trip    find v(iy) when v(x1.trip)=$&half fall=1
meas tran t_cross   when v(iy)=v_trip rise=1
meas tran i_idle    avg i(vprobe) from=110n to=150n
let t_edge = t_fire - 1n
meas tran i_peak    max i(vprobe) from=110n to=$&t_edge
meas tran v_iyd     avg v(iyd) from=110n to=150n
meas tran rise2     when v(fire)=$&half rise=2
meas tran fall2     when v(fire)=$&half fall=2
meas tran rise3     when v(fire)=$&half rise=3
let tn_us      = (t_fire - t_release) * 1e6
let vtr        = v_trip
let tn0_ns     = (t_fire - t_cross) * 1e9
let cn_ff      = iy_amps * (t_cross - t_release) / v_trip * 1e15
let crowbar_ua = (i_peak - i_idle) * 1e6
let duty       = (fall2 - rise2) / (rise3 - rise2)
let iyd_v      = v_iyd
echo "tn_us = $&tn_us"
echo "vtr = $&vtr"
echo "tn0_ns = $&tn0_ns"
echo "cn_ff = $&cn_ff"
echo "crowbar_ua = $&crowbar_ua"
echo "duty = $&duty"
echo "iyd_v = $&iyd_v"
set vtrip_first  = $&vtr
set supply_first = $&supply_v
let t_second = t_fire + 50n
set tfire_first = $&t_second

alterparam dvdd = 0.05
reset
tran 1n $tfire_first 0 2n
meas tran supply_up avg v(supply) from=10n to=20n
let half_up = supply_up / 2
meas tran v_trip_up find v(iy) when v(x1.trip)=$&half_up fall=1
let trip_supply_mv_per_mv = (v_trip_up - $vtrip_first) / (supply_up - $supply_first)
echo "trip_supply_mv_per_mv = $&trip_supply_mv_per_mv"
quit
.endc
.end
