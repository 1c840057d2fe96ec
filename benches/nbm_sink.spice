* ============================================================================
* nbm_sink.spice
* Cascoded NMOS current sink for the macro's input pins
* ============================================================================
* The bench current enters a wide-swing cascoded mirror whose two cascode
* sources sit at the same level, so the output copies the input while the
* pin may fall to 0.3 V. A replica of the cascode on a 0.25 V bench level
* sets the cascode gate at the current in use, so both bottom devices see
* 0.25 V at every corner. The bottom devices are thick-oxide NMOS, because
* a thin-oxide device at 16 nA, fast and 70 C has a gate voltage of 80 mV,
* too low to hold the input cascode saturated.

.subckt nbm_sink PIN VBENCH current=100n

* ----------------------------------------------------------------------------
* Mirror
* ----------------------------------------------------------------------------
iinput   VBENCH     input   {current}
xcasin   input      cascode bottom_in  0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbotin   bottom_in  input   0          0 sg13_hv_nmos w=1u  l=4u   ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbotout  bottom_out input   0          0 sg13_hv_nmos w=1u  l=4u   ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcasout  PIN        cascode bottom_out 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
icascode VBENCH     cascode {current}
xcasbias cascode    cascode level      0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlevel   level      0       0.25

.ends
