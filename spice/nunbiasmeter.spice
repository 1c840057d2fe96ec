* ============================================================================
* nunbiasmeter.spice
* Whole macro with the control run through d_cosim
* ============================================================================
* The control is the compiled RTL in Icarus. Bridges stand for the logic's
* input and output stages, with their delays and edges set here because the
* XSPICE defaults are 1 ns. NRST fans out to seventeen cells, so it leaves the
* logic through a kit buffer. The bridges have no input capacitance, so each
* tap and FIRE also drives one kit inverter that stands for the logic's input
* pin.

.subckt nunbiasmeter VDD VSS EN START IX IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 READY

xcore VDD VSS EN IX IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 NRST FIRE
+     T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 nbm_core

* ----------------------------------------------------------------------------
* Logic input pins
* ----------------------------------------------------------------------------
xpin_t0  PIN_T0  T0  VDD VSS sg13g2_inv_1
xpin_t1  PIN_T1  T1  VDD VSS sg13g2_inv_1
xpin_t2  PIN_T2  T2  VDD VSS sg13g2_inv_1
xpin_t3  PIN_T3  T3  VDD VSS sg13g2_inv_1
xpin_t4  PIN_T4  T4  VDD VSS sg13g2_inv_1
xpin_t5  PIN_T5  T5  VDD VSS sg13g2_inv_1
xpin_t6  PIN_T6  T6  VDD VSS sg13g2_inv_1
xpin_t7  PIN_T7  T7  VDD VSS sg13g2_inv_1
xpin_t8  PIN_T8  T8  VDD VSS sg13g2_inv_1
xpin_t9  PIN_T9  T9  VDD VSS sg13g2_inv_1
xpin_t10 PIN_T10 T10 VDD VSS sg13g2_inv_1
xpin_t11 PIN_T11 T11 VDD VSS sg13g2_inv_1
xpin_t12 PIN_T12 T12 VDD VSS sg13g2_inv_1
xpin_t13 PIN_T13 T13 VDD VSS sg13g2_inv_1
xpin_t14 PIN_T14 T14 VDD VSS sg13g2_inv_1
xpin_t15 PIN_T15 T15 VDD VSS sg13g2_inv_1
xpin_fire PIN_FIRE FIRE VDD VSS sg13g2_inv_1

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Vector order is {TAP[15:0], FIRE, START, EN} and {NRST, READY, CODE[7:0]},
* most significant bit first.

ain  [T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 FIRE START EN]
+    [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2
+     d_t1 d_t0 d_fire d_start d_en] nbm_logic_in
acontrol
+    [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2
+     d_t1 d_t0 d_fire d_start d_en]
+    [d_nrst d_ready d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    nbm_logic
aout [d_nrst d_ready d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    [NRST_LOGIC READY CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] nbm_logic_out

xnrst NRST NRST_LOGIC VDD VSS sg13g2_buf_4

.model nbm_logic     d_cosim simulation="ivlng" sim_args=["$ROOT/build/nbm_control_cosim.vvp"]
.model nbm_logic_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model nbm_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                    t_rise=100p t_fall=100p

.ends
