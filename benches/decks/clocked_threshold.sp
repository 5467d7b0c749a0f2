* error slicer thresholds at level codes 0 and 31, on a rising staircase

* supplies ramp up from zero so the operating point has no latch states to solve
vsupply vdd 0 pwl(0 0 100p {vdd})
* The level DAC has no latch. It is powered from the start, because its
* reservoirs take 4 to 8 ns to settle after a ramp, longer than the staircase.
vdac vdddac 0 {vdd}
vckp ckp_src 0 pulse(0 {vdd} 100p 18.75p 18.75p 61.25p 160p)
vckn ckn_src 0 pulse({vdd} 0 100p 18.75p 18.75p 61.25p 160p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn clk ck180 vdd 0 clkbuf
cw_clk clk 0 {cwire}
cw_ck180 ck180 0 {cwire}

* level codes through 1 kohm
vlow low_src 0 0
vhigh high_src 0 {vdd}
rlow low_src low 1k
rhigh high_src high 1k
xlevel0 low low low low low refp0 refn0 vdddac 0 level_dac
xlevel31 high high high high high refp31 refn31 vdddac 0 level_dac
cw_refp0 refp0 0 {cwire}
cw_refn0 refn0 0 {cwire}
cw_refp31 refp31 0 {cwire}
cw_refn31 refn31 0 {cwire}

* staircases, one step a period while clk is low, through the summer's load
vp0 p0_src 0 pwl({{stair_p0}})
vn0 n0_src 0 pwl({{stair_n0}})
vp31 p31_src 0 pwl({{stair_p31}})
vn31 n31_src 0 pwl({{stair_n31}})
rp0 p0_src p0 320
rn0 n0_src n0 320
rp31 p31_src p31 320
rn31 n31_src n31 320

xerr0 p0 n0 refp0 refn0 clk q0 qb0 vdd 0 error_slicer
xerr31 p31 n31 refp31 refn31 clk q31 qb31 vdd 0 error_slicer
cq0 q0 0 2f
cqb0 qb0 0 2f
cq31 q31 0 2f
cqb31 qb31 0 2f

.control
set wr_singlescale
set wr_vecnames
tran 0.5p {{stop}} 0 1p
wrdata stair.txt v(clk) v(q0) v(q31)
.endc
