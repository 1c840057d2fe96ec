bias_ic: cell source current at the nominal trim word
* ============================================================================
* bias_ic.sp
* Ten-unit cell source current at word 27
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, enable and reference
* ----------------------------------------------------------------------------
vsupply  supply  0       {vdd}
rsupply  supply  vdd     1
ven      en      0       {vdd}
iref     vdd     irefc   100n

* ----------------------------------------------------------------------------
* Word 27
* ----------------------------------------------------------------------------
vtrim0   trim0   0       {vdd}
vtrim1   trim1   0       {vdd}
vtrim2   trim2   0       0
vtrim3   trim3   0       {vdd}
vtrim4   trim4   0       {vdd}
vtrim5   trim5   0       0

* ----------------------------------------------------------------------------
* Array and one ten-unit cell source
* ----------------------------------------------------------------------------
xbias    vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 irefc vbp vbpc  nbm_bias
xsource  source_mid vbp  vdd        vdd  sg13_lv_pmos  w=10u l=4u   ng=10 m=1
+        as=2.2p ad=1.9p ps=16.4u pd=13.8u
xcascode cell       vbpc source_mid vdd  sg13_lv_pmos  w=10u l=0.5u ng=10 m=1
+        as=2.2p ad=1.9p ps=16.4u pd=13.8u
vload    cell    0       0.5

.options abstol=1e-15
.save i(vload)

.control
op
let ic_ua = i(vload) * 1e6
print ic_ua
.endc
.end
