* cell_td: one delay cell's delay on its bias path, for the mismatch run
*==============================================================================
* cell_td.sp
* One cell's delay in the drawn ring on its bias path, for mismatch runs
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
* Bias array and the drawn ring
*------------------------------------------------------------------------------
* Signoff supplies nbm_ring, extracted from its layout with its wiring and
* decoupling. Cell 2 is the cell under test, read between the tap outputs of
* cells 1 and 2 in the first loop. Each tap output carries one logic input.

Xbias    vdd_ring 0 en trim0 trim1 trim2 trim3 trim4 trim5 irefc vbp vbpc vbt nbm_bias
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

.options method=gear reltol=1e-4 chgtol=1e-16

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* The array settles for 2 us in reset before the release.

.control
save v(t1) v(t2) v(supply)
tran 10p 2.1u 0 2n
meas tran supply_v avg v(supply) from=10n to=20n
let half = supply_v / 2
meas tran t_tap1 when v(t1)=$&half rise=1
meas tran t_tap2 when v(t2)=$&half rise=1
let td_ns = (t_tap2 - t_tap1) * 1e9
echo "td_ns = $&td_ns"
quit
.endc
.end
