* cell_td: one delay cell's delay on its bias path, for the mismatch run
*==============================================================================
* cell_td.sp
* One delay cell's delay on its bias path, for mismatch runs
*==============================================================================

*------------------------------------------------------------------------------
* Supplies, reference and word 27
*------------------------------------------------------------------------------
* Word 27 is 011011. The reference is an ideal 100 nA into the array's input
* diode, the copy that the loop sources into IREFC.

Vsupply  supply  0        {vdd}
Rsupply  supply  vdd_ring 1
Ven      en      0        {vdd}
Iref     vdd_ring irefc   100n
Vtrim0   trim0   0        {vdd}
Vtrim1   trim1   0        {vdd}
Vtrim2   trim2   0        0
Vtrim3   trim3   0        {vdd}
Vtrim4   trim4   0        {vdd}
Vtrim5   trim5   0        0

*------------------------------------------------------------------------------
* Digital driver, two kit inverters
*------------------------------------------------------------------------------

.subckt bench_driver VDD IN OUT
XMp1 mid IN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMn1 mid IN  0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMp2 OUT mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMn2 OUT mid 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

Vnrst    nrst_in 0 PWL(0 0 2u 0 2.0001u {vdd})
Xdnrst   vdd_ring nrst_in nrst bench_driver

*------------------------------------------------------------------------------
* Bias array, shared source and a chain of four cells
*------------------------------------------------------------------------------
* Cell 2 is the cell under test. Cell 0 is held fired in reset, cell 1 starts
* at the release, and cell 3 takes the source from cell 2, as in the ring.

Xbias    vdd_ring 0 en trim0 trim1 trim2 trim3 trim4 trim5 irefc vbp vbpc vbt nbm_bias
XCvbp    vbp  vdd_ring cap_cmim w=16e-6 l=20.5e-6 m=1
XCvbpc   vbpc vdd_ring cap_cmim w=16e-6 l=20.5e-6 m=1
XCvbt    vbt  vdd_ring cap_cmim w=16e-6 l=20.5e-6 m=1
Xsource  vdd_ring 0 vbp vbpc nrst src nrst_b nbm_source
Csrc     src  0 20f
X0       vdd_ring 0 vbt src nrst nrst_b vdd_ring 0        tap3 tap1 tap0 nbm_cell
X1       vdd_ring 0 vbt src nrst nrst_b 0        vdd_ring tap0 tap  tap1 nbm_cell
X2       vdd_ring 0 vbt src nrst nrst_b 0        vdd_ring tap1 tap3 tap  nbm_cell
X3       vdd_ring 0 vbt src nrst nrst_b 0        vdd_ring tap  tap0 tap3 nbm_cell
Xbuf1    vdd_ring 0 tap1 out1 nbm_tapbuf
Xbuf2    vdd_ring 0 tap  out2 nbm_tapbuf
Xbuf3    vdd_ring 0 tap3 out3 nbm_tapbuf
Cwire1   tap1 0 10f
Cwire2   tap  0 10f
Cwire3   tap3 0 10f

.options method=gear reltol=1e-4 chgtol=1e-16

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* The array settles for 2 us in reset before the release.

.control
save v(tap) v(tap1) v(supply)
tran 10p 2.1u 0 2n
meas tran supply_v avg v(supply) from=10n to=20n
let half = supply_v / 2
meas tran t_tap1 when v(tap1)=$&half rise=1
meas tran t_tap  when v(tap)=$&half rise=1
let td_ns = (t_tap - t_tap1) * 1e9
echo "td_ns = $&td_ns"
quit
.endc
.end
