* trim DAC on the summer behind the CTLE, every code from -31 to +31

.include "{{root}}/benches/sub/bias_cgm.sp"

vsupply vdd 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib2 ib2 0 10k
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* CTLE input at vga2's common mode, 1 V differential
vinp inp 0 dc {{vgacm}} ac 0.5
vinn inn 0 dc {{vgacm}} ac 0.5 180
xctle inp inn eqp eqn ib1 vdd 0 ctle

* tap at code 0 with its decision held
vfbp fbp_src 0 {vdd}
vfbn fbn_src 0 0
rfbp fbp_src fbp 100
rfbn fbn_src fbn 100
vlow low 0 0
xsum eqp eqn fbp fbn low low low low low low outp outn ib0 vdd 0 summer

* trim code through 1 kohm
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 0
vtrim5 trim5_src 0 0
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rtrim5 trim5_src trim5 1k

* The DAC returns to its own ground so that its current can be read.
vtrimgnd trimgnd 0 0
xtrim trim0 trim1 trim2 trim3 trim4 trim5 outp outn ib0 vdd trimgnd trim_dac

* even load, clock held high so the input pairs conduct
vclk clk 0 {vdd}
vrefp refp 0 0.5
vrefn refn 0 0.5
xslicer outp outn clk q qb vdd 0 slicer
xerror outp outn refp refn clk errq errqb vdd 0 error_slicer

cw_eqp eqp 0 {cwire}
cw_eqn eqn 0 {cwire}
cw_outp outp 0 {cwire}
cw_outn outn 0 {cwire}
cw_fbp fbp 0 {cwire}
cw_fbn fbn 0 {cwire}

.control
* summer gain at code 0
ac lin 1 1meg 1meg
let trim_gain = mag((v(outp) - v(outn)) / (v(eqp) - v(eqn)))
print trim_gain
setplot const

* Sweep the code from -31 to +31, one operating point each. The vectors
* live in the constant plot because each op opens a plot of its own, and
* the bits come from floor because the control language has no integer
* operators.
let count = 63
let trim_code = vector(count) - 31
let trim_diff = vector(count)
let trim_cm = vector(count)
let trim_current = vector(count)
let index = 0
while index < count
  let code = index - 31
  let size = abs(code)
  let negative = code lt 0
  alter vtrim5 dc = {{vdd}} * negative
  let bit = size - 2 * floor(size / 2)
  alter vtrim0 dc = {{vdd}} * bit
  let bit = floor(size / 2) - 2 * floor(size / 4)
  alter vtrim1 dc = {{vdd}} * bit
  let bit = floor(size / 4) - 2 * floor(size / 8)
  alter vtrim2 dc = {{vdd}} * bit
  let bit = floor(size / 8) - 2 * floor(size / 16)
  alter vtrim3 dc = {{vdd}} * bit
  let bit = floor(size / 16) - 2 * floor(size / 32)
  alter vtrim4 dc = {{vdd}} * bit
  op
  let trim_diff[index] = v(outp) - v(outn)
  let trim_cm[index] = (v(outp) + v(outn)) / 2
  let trim_current[index] = i(vtrimgnd)
  let index = index + 1
end

* write the sweep for the measurement, the code as its scale
setplot const
setscale trim_code
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{opfile}} trim_diff trim_cm trim_current
.endc
