* neuron_tn: neuron ramp time at 78.125 nA for the mismatch run
*==============================================================================
* neuron_tn.sp
* Neuron ramp time at 78.125 nA, for fixed-seed mismatch runs
*==============================================================================

.param dvdd = 0
.param iy   = 78.125n

*------------------------------------------------------------------------------
* Driver
*------------------------------------------------------------------------------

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

* The trip load line comes from the trim array at word 27, as in the macro,
* fed with an ideal 100 nA copy of the reference.
Iref     vdd_rest irefc    100n
Xbias    vdd_rest 0 vdd_rest vdd_rest vdd_rest 0 vdd_rest vdd_rest 0 irefc vbp vbpc vbt nbm_bias
XCvbt    vbt      vdd_rest cap_cmim w=16e-6 l=20.5e-6 m=1

Vnrst    nrst_in  0 PWL(0 0 2u 0 2.0001u {vdd + dvdd})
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
* The crowbar is the supply current of the neuron above its idle level up to
* 1 ns before FIRE crosses half the supply, which leaves out the output edge. The trip point is the ramp
* where the trip node crosses half the supply.

.control
save v(fire) v(nrst) v(supply)
tran 2n 4.5u 0 5n
meas tran supply_v avg v(supply) from=10n to=20n
let half = supply_v / 2
meas tran t_release when v(nrst)=$&half rise=1
meas tran t_fire    when v(fire)=$&half rise=1
let tn_us = (t_fire - t_release) * 1e6
echo "tn_us = $&tn_us"
quit
.endc
.end
