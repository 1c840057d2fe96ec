* neuron_tn: neuron ramp time at 78.125 nA for the mismatch run
*==============================================================================
* neuron_tn.sp
* Neuron ramp time at 78.125 nA, for fixed-seed mismatch runs
*==============================================================================

.param dvdd = 0
.param iy   = 78.125n

*------------------------------------------------------------------------------
* Bench bias replica and driver
*------------------------------------------------------------------------------

.subckt bench_bias VDD VBP
XMdiode  VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibias    VBP 0   98n
Cbp      VBP VDD 2p
.ends

.subckt bench_driver VDD IN OUT
XMp1 mid IN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMn1 mid IN  0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMp2 OUT mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMn2 OUT mid 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

*------------------------------------------------------------------------------
* Supplies and stimulus
*------------------------------------------------------------------------------

Vsupply  supply   0        {vdd + dvdd}
Rdut     supply   vdd_dut  1
Vprobe   vdd_dut  vdd_cell 0
Rrest    supply   vdd_rest 1
Xbias    vdd_rest vbp bench_bias

Vnrst    nrst_in  0 PWL(0 0 100n 0 100.1n {vdd + dvdd})
Xdnrst   vdd_rest nrst_in nrst bench_driver

* Ideal loop outputs: IY into the capacitor node, IYD into the mirror diode.
Iy       vdd_rest iy  {iy}
Iyd      vdd_rest iyd {iy}

*------------------------------------------------------------------------------
* Neuron and its load
*------------------------------------------------------------------------------
* FIRE drives one logic input and an estimated 10 fF wire.

X1       vdd_cell 0 vbp vbp nrst iy iyd fire nbm_neuron
Xlogic   vdd_rest fire fire_logic bench_driver
Cwire    fire 0 10f

.options method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* The crowbar is the supply current of the neuron above its idle level up to
* 1 ns before FIRE crosses half the supply, which leaves out the output edge. The trip point is the ramp
* where the trip node crosses half the supply.

.control
save v(fire) v(nrst) v(supply)
tran 2n 2.5u 0 5n
meas tran supply_v avg v(supply) from=10n to=20n
let half = supply_v / 2
meas tran t_release when v(nrst)=$&half rise=1
meas tran t_fire    when v(fire)=$&half rise=1
let tn_us = (t_fire - t_release) * 1e6
echo "tn_us = $&tn_us"
quit
.endc
.end
