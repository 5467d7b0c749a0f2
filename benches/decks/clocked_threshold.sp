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

* 6.25 GHz clock as the lane gets it, with the divider on ck0 and ck180
vckp ckp_src 0 pulse(0 {vdd} 100p 15p 15p 65p 160p)
vckn ckn_src 0 pulse({vdd} 0 100p 15p 15p 65p 160p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn ck0 ck180 vdd 0 clkbuf
xdiv ck0 ck180 ck3g ck3gb ck1g5 vdd 0 clkdiv
cw_ck0 ck0 0 {cwire}
cw_ck180 ck180 0 {cwire}
cw_ck3g ck3g 0 {cwire}
cw_ck3gb ck3gb 0 {cwire}
cck1g5 ck1g5 0 2f

* level codes and tap code 0 through 1 kohm, the summers' feedback held
vlow low_src 0 0
vhigh high_src 0 {vdd}
rlow low_src low 1k
rhigh high_src high 1k
{{codes}}

* staircases at the summers' inputs, one step a period while ck0 is low,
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

* even summer, data slicer, level DAC and error slicer, as placed in the lane
xsum0 eqp0 eqn0 low high low low low low low low sump0 sumn0 ib0 vdda 0 summer
xse0 sump0 sumn0 ck0 de0 deb0 vdd 0 slicer
xlevel0 lc00 lc01 lc02 lc03 lc04 refp0 refn0 vdda 0 level_dac
xerr0 sump0 sumn0 refp0 refn0 ck0 q0 qb0 vdd 0 error_slicer
xsum1 eqp1 eqn1 low high low low low low low low sump1 sumn1 ib1 vdda 0 summer
xse1 sump1 sumn1 ck0 de1 deb1 vdd 0 slicer
xlevel1 lc10 lc11 lc12 lc13 lc14 refp1 refn1 vdda 0 level_dac
xerr1 sump1 sumn1 refp1 refn1 ck0 q1 qb1 vdd 0 error_slicer

* the odd slicers' load on ck180
xso0 low low ck180 do0 dob0 vdd 0 slicer
xso1 low low ck180 do1 dob1 vdd 0 slicer

cw_sump0 sump0 0 {cwire}
cw_sumn0 sumn0 0 {cwire}
cw_sump1 sump1 0 {cwire}
cw_sumn1 sumn1 0 {cwire}
cw_refp0 refp0 0 {cwire}
cw_refn0 refn0 0 {cwire}
cw_refp1 refp1 0 {cwire}
cw_refn1 refn1 0 {cwire}
cw_de0 de0 0 {cwire}
cw_deb0 deb0 0 {cwire}
cw_de1 de1 0 {cwire}
cw_deb1 deb1 0 {cwire}
cq0 q0 0 2f
cqb0 qb0 0 2f
cq1 q1 0 2f
cqb1 qb1 0 2f

.control
set wr_singlescale
set wr_vecnames
tran 0.5p {{stop}} 0 2p
let sum0 = v(sump0) - v(sumn0)
let sum1 = v(sump1) - v(sumn1)
wrdata stair.txt v(ck0) v(q0) v(q1) sum0 sum1
.endc
