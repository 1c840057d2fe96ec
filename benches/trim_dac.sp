trim_dac: bias array output over all 64 trim words
* ============================================================================
* trim_dac.sp
* Cell source current over all 64 trim words
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, enable and reference
* ----------------------------------------------------------------------------
vsupply  supply  0       {vdd}
rsupply  supply  vdd     1
ven      en      0       {vdd}
iref     vdd     irefc   100n

* ----------------------------------------------------------------------------
* Trim word
* ----------------------------------------------------------------------------
* Each bit is a 0 or 1 source scaled to the supply, so the loop alters bits only.
vbit0    bit0    0       0
vbit1    bit1    0       0
vbit2    bit2    0       0
vbit3    bit3    0       0
vbit4    bit4    0       0
vbit5    bit5    0       0
etrim0   trim0   0       bit0  0  {vdd}
etrim1   trim1   0       bit1  0  {vdd}
etrim2   trim2   0       bit2  0  {vdd}
etrim3   trim3   0       bit3  0  {vdd}
etrim4   trim4   0       bit4  0  {vdd}
etrim5   trim5   0       bit5  0  {vdd}

* ----------------------------------------------------------------------------
* Array and one ten-unit cell source
* ----------------------------------------------------------------------------
xbias    vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 irefc vbp vbpc vbt nbm_bias
xsource  source_mid vbp  vdd        vdd  sg13_lv_pmos  w=10u l=4u   ng=10 m=1
+        as=2.2p ad=1.9p ps=16.4u pd=13.8u
xcascode cell       vbpc source_mid vdd  sg13_lv_pmos  w=10u l=0.5u ng=10 m=1
+        as=2.2p ad=1.9p ps=16.4u pd=13.8u
vload    cell    0       0.5

.options abstol=1e-15
.save i(vload)

.control
setplot const
let ic   = vector(64)
let word = 0

* Sweep the words
while word < 64
  let bit0 = floor(word / 1) - 2 * floor(word / 2)
  let bit1 = floor(word / 2) - 2 * floor(word / 4)
  let bit2 = floor(word / 4) - 2 * floor(word / 8)
  let bit3 = floor(word / 8) - 2 * floor(word / 16)
  let bit4 = floor(word / 16) - 2 * floor(word / 32)
  let bit5 = floor(word / 32) - 2 * floor(word / 64)
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  alter vbit4 dc = $&bit4
  alter vbit5 dc = $&bit5
  op
  let const.ic[const.word] = i(vload)
  destroy
  let const.word = const.word + 1
end

* Figures
setplot const
let ic31_ua       = ic[31] * 1e6
let span_low_pct  = 100 * (ic[0] / ic[31] - 1)
let span_high_pct = 100 * (ic[63] / ic[31] - 1)
let steps         = abs(ic[1,63] - ic[0,62])
let step_max_pct  = 100 * vecmax(steps) / ic[31]
print ic31_ua
print span_low_pct
print span_high_pct
print step_max_pct
.endc
.end
