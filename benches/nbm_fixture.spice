* ============================================================================
* nbm_fixture.spice
* Test fixture around the macro for the whole-circuit benches
* ============================================================================
* The supply reaches the macro through 1 ohm. IX and IREF are sunk by the
* cascoded sinks of nbm_sink.spice, within 0.5% of their request over the
* pins' level range, with 1 pF on each pin. A 0 V source between each pin
* capacitor and its sink measures the current that the sink draws, so the
* charge that the macro moves on the pin capacitor during a conversion does
* not count as input current. The digital pins are driven by kit buffers,
* and every output is loaded by a kit buffer input. Drivers and loads run
* from VBENCH, so the macro's supply current is the current of VSUP alone.

.subckt nbm_fixture VSUP VBENCH EN_IN START_IN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3
+ TRIM_IN4 TRIM_IN5 VDD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 READY
+ ix=128n iref=100n

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
rsupply VSUP VDD 1

* ----------------------------------------------------------------------------
* Current sinks
* ----------------------------------------------------------------------------
cix    IX        0         1p
vix    IX        IX_SINK   0
xixs   IX_SINK   VBENCH    nbm_sink current={ix}

ciref  IREF      0         1p
viref  IREF      IREF_SINK 0
xirefs IREF_SINK VBENCH    nbm_sink current={iref}

* ----------------------------------------------------------------------------
* Input drivers
* ----------------------------------------------------------------------------
xen    EN    EN_IN    VBENCH 0 sg13g2_buf_1
xstart START START_IN VBENCH 0 sg13g2_buf_1
xtrim0 TRIM0 TRIM_IN0 VBENCH 0 sg13g2_buf_1
xtrim1 TRIM1 TRIM_IN1 VBENCH 0 sg13g2_buf_1
xtrim2 TRIM2 TRIM_IN2 VBENCH 0 sg13g2_buf_1
xtrim3 TRIM3 TRIM_IN3 VBENCH 0 sg13g2_buf_1
xtrim4 TRIM4 TRIM_IN4 VBENCH 0 sg13g2_buf_1
xtrim5 TRIM5 TRIM_IN5 VBENCH 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xdut VDD 0 EN START IX IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+    CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 READY nunbiasmeter

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
xload0 LOAD0 CODE0 VBENCH 0 sg13g2_buf_1
xload1 LOAD1 CODE1 VBENCH 0 sg13g2_buf_1
xload2 LOAD2 CODE2 VBENCH 0 sg13g2_buf_1
xload3 LOAD3 CODE3 VBENCH 0 sg13g2_buf_1
xload4 LOAD4 CODE4 VBENCH 0 sg13g2_buf_1
xload5 LOAD5 CODE5 VBENCH 0 sg13g2_buf_1
xload6 LOAD6 CODE6 VBENCH 0 sg13g2_buf_1
xload7 LOAD7 CODE7 VBENCH 0 sg13g2_buf_1
xloadr LOADR READY VBENCH 0 sg13g2_buf_1

.ends
