* ============================================================================
* nbm_core.spice
* Analog top of the bias-current monitor
* ============================================================================
* The ring and the neuron are released by the same NRST. The neuron's release
* passes a replica cell, sized so that the count at FIRE, with the ring's
* longer first cell and the neuron's latency, is centred by +0.5 LSB.

.subckt nbm_core VDD VSS EN IX IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ NRST FIRE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xloop   VDD VSS EN IX IREF IY IYD IREFC nbm_tl
xbias   VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IREFC VBP VBPC VBT nbm_bias

* ----------------------------------------------------------------------------
* Neuron and its release
* ----------------------------------------------------------------------------
xdelay_source VDD VSS VBP VBPC NRST DELAY_SRC DELAY_NRST_B nbm_source
*       VDD VSS VBT SRC       NRST NRST_B       LAUNCH ARM PREV NEXT TAP
xdelay  VDD VSS VBT DELAY_SRC NRST DELAY_NRST_B VSS    VDD VDD  VSS  NRST_NEURON nbm_delay
xneuron VDD VSS VBT NRST_NEURON IY IYD FIRE nbm_neuron

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
xring   VDD VSS VBP VBPC VBT NRST T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+       nbm_ring

.ends
