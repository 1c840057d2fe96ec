* cell_td: one delay cell's delay for the mismatch run
*==============================================================================
* cell_td.sp
* One delay cell's delay, for fixed-seed mismatch runs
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
* The cell under test has its own 1 ohm feed, so its current is read alone.

Vsupply  supply   0      {vdd + dvdd}
Rdut     supply   vdd_dut 1
Vprobe   vdd_dut  vdd_cell 0
Rrest    supply   vdd_rest 1
Xbias    vdd_rest vbp vbpc bench_bias

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------

Vnrst  nrst_in 0 PWL(0 0 50n 0 50.1n {vdd + dvdd})
Vprev  prev_in 0 PWL(0 0 100n 0 100.1n {vdd + dvdd} 150n {vdd + dvdd} 150.1n 0)
Vnext  next_in 0 PWL(0 0 200n 0 200.1n {vdd + dvdd} 230n {vdd + dvdd} 230.1n 0)
Xdnrst vdd_rest nrst_in nrst bench_driver
Xdprev vdd_rest prev_in prev bench_driver
Xdnext vdd_rest next_in next bench_driver

*------------------------------------------------------------------------------
* Cell under test and its load
*------------------------------------------------------------------------------
* The tap sees the next cell, the previous cell's reset, a tap buffer and two
* estimated 5 fF wires, as in the ring.

X1     vdd_cell 0 vbp vbpc nrst 0 prev next tap nbm_cell
X2     vdd_rest 0 vbp vbpc nrst 0 tap 0 tap2 nbm_cell
Xload  vdd_rest 0 vbp vbpc nrst 0 0 tap tap0 nbm_cell
Cwire  tap 0 10f

.options method=gear reltol=1e-4


.control
save v(tap) v(prev) v(supply)
tran 10p 140n 0 50p
meas tran supply_v avg v(supply) from=10n to=20n
let half = supply_v / 2
meas tran t_prev when v(prev)=$&half rise=1
meas tran t_tap  when v(tap)=$&half rise=1
let td_ns = (t_tap - t_prev) * 1e9
echo "td_ns = $&td_ns"
quit
.endc
.end
