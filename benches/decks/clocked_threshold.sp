* error slicer thresholds at two level codes, each slicer pair on an even summer as in the lane

.include "{{root}}/benches/sub/bias_cgm.sp"

* The clocked cells' supply ramps up from zero, so the operating point has no
* latch states to solve. The bias, the summers and the level DACs are powered
* from the start, because the DAC's reservoirs take 4 to 8 ns to settle after
* a ramp, longer than the staircase.
vsupply vdd 0 pwl(0 0 100p {vdd})
vanalog vdda 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 bias_cgm
rib2 ib2 0 10k
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* 6.25 GHz clock as the lane gets it, one source for each code's buffer
vckp ckp_src 0 pulse(0 {vdd} 100p 15p 15p 65p 160p)
vckn ckn_src 0 pulse({vdd} 0 100p 15p 15p 65p 160p)
rckp0 ckp_src ckp0 50
rckn0 ckn_src ckn0 50
rckp1 ckp_src ckp1 50
rckn1 ckn_src ckn1 50

* level codes, tap and trim code 0 through 1 kohm, the summers' feedback held
vlow low_src 0 0
vhigh high_src 0 {vdd}
rlow low_src low 1k
rhigh high_src high 1k
{{codes}}

* staircases at the summers' inputs, one step a period while the clock is low,
* through the CTLE's load
vp0 p0_src 0 pwl({{stair_p0}})
vn0 n0_src 0 pwl({{stair_n0}})
vp1 p1_src 0 pwl({{stair_p1}})
vn1 n1_src 0 pwl({{stair_n1}})
rp0 p0_src eqp0 200
rn0 n0_src eqn0 200
rp1 p1_src eqp1 200
rn1 n1_src eqn1 200
cw_eqp0 eqp0 0 {cwire}
cw_eqn0 eqn0 0 {cwire}
cw_eqp1 eqp1 0 {cwire}
cw_eqn1 eqn1 0 {cwire}

* Each code has its own clock buffer and divider, loaded as the lane's, because
* the slicers' threshold moves with the clock's edge.
* even summer, data slicer, level DAC and error slicer, as placed in the lane
xclk0 ckp0 ckn0 ck0_0 ck180_0 vdd 0 clkbuf
xdiv0 ck0_0 ck180_0 ck3g0 ck3gb0 ck1g5_0 vdd 0 clkdiv
xsum0 eqp0 eqn0 low high low low low low low low sump0 sumn0 ib0 vdda 0 summer
xtrim0 low low low low low low sump0 sumn0 ib0 vdda 0 trim_dac
xse0 sump0 sumn0 ck0_0 de0 deb0 vdd 0 slicer
xlevel0 lc00 lc01 lc02 lc03 lc04 refp0 refn0 vdda 0 level_dac
xerr0 sump0 sumn0 refp0 refn0 ck0_0 q0 qb0 vdd 0 error_slicer
xso0 low low ck180_0 do0 dob0 vdd 0 slicer
xre0 de0 ck180_0 der0 vdd 0 dff
xrerr0 q0 ck180_0 eer0 vdd 0 dff

xclk1 ckp1 ckn1 ck0_1 ck180_1 vdd 0 clkbuf
xdiv1 ck0_1 ck180_1 ck3g1 ck3gb1 ck1g5_1 vdd 0 clkdiv
xsum1 eqp1 eqn1 low high low low low low low low sump1 sumn1 ib1 vdda 0 summer
xtrim1 low low low low low low sump1 sumn1 ib1 vdda 0 trim_dac
xse1 sump1 sumn1 ck0_1 de1 deb1 vdd 0 slicer
xlevel1 lc10 lc11 lc12 lc13 lc14 refp1 refn1 vdda 0 level_dac
xerr1 sump1 sumn1 refp1 refn1 ck0_1 q1 qb1 vdd 0 error_slicer
xso1 low low ck180_1 do1 dob1 vdd 0 slicer
xre1 de1 ck180_1 der1 vdd 0 dff
xrerr1 q1 ck180_1 eer1 vdd 0 dff

* wire loads, and the flops' and divider's outputs
cw_ck0_0 ck0_0 0 {cwire}
cw_ck180_0 ck180_0 0 {cwire}
cw_ck3g0 ck3g0 0 {cwire}
cw_ck3gb0 ck3gb0 0 {cwire}
cw_sump0 sump0 0 {cwire}
cw_sumn0 sumn0 0 {cwire}
cw_refp0 refp0 0 {cwire}
cw_refn0 refn0 0 {cwire}
cw_de0 de0 0 {cwire}
cw_deb0 deb0 0 {cwire}
cw_q0 q0 0 {cwire}
cw_qb0 qb0 0 {cwire}
cw_der0 der0 0 {cwire}
cw_eer0 eer0 0 {cwire}
cck1g5_0 ck1g5_0 0 2f
cder0 der0 0 1f
ceer0 eer0 0 1f
cw_ck0_1 ck0_1 0 {cwire}
cw_ck180_1 ck180_1 0 {cwire}
cw_ck3g1 ck3g1 0 {cwire}
cw_ck3gb1 ck3gb1 0 {cwire}
cw_sump1 sump1 0 {cwire}
cw_sumn1 sumn1 0 {cwire}
cw_refp1 refp1 0 {cwire}
cw_refn1 refn1 0 {cwire}
cw_de1 de1 0 {cwire}
cw_deb1 deb1 0 {cwire}
cw_q1 q1 0 {cwire}
cw_qb1 qb1 0 {cwire}
cw_der1 der1 0 {cwire}
cw_eer1 eer1 0 {cwire}
cck1g5_1 ck1g5_1 0 2f
cder1 der1 0 1f
ceer1 eer1 0 1f

.control
set wr_singlescale
set wr_vecnames
tran 0.5p {{stop}} 0 2p
let sum0 = v(sump0) - v(sumn0)
let sum1 = v(sump1) - v(sumn1)
wrdata stair.txt v(ck0_0) v(q0) v(q1) sum0 sum1
.endc
