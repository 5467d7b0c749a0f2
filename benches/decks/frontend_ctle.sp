* CTLE loaded by both summers and their slicers

.include "{{root}}/benches/sub/bias_cgm.sp"

vsupply vdd 0 {vdd}
vctle vddctle 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* input at vga2's common mode, 1 V differential
vinp inp 0 dc {{incm}} ac 0.5
vinn inn 0 dc {{incm}} ac 0.5 180
xctle inp inn eqp eqn ib0 vddctle 0 ctle

* summers at tap code 0, decisions and clock held
vlow low 0 0
vhigh high 0 {vdd}
xsume eqp eqn high low low low low low low low sumep sumen ib1 vdd 0 summer
xsumo eqp eqn high low low low low low low low sumop sumon ib2 vdd 0 summer
xse sumep sumen high de deb vdd 0 slicer
xso sumop sumon high do dob vdd 0 slicer
vrefp refp 0 0.5
vrefn refn 0 0.5
xserr sumep sumen refp refn high ee eeb vdd 0 error_slicer

* wire load on the bench's nets
cw_eqp eqp 0 {cwire}
cw_eqn eqn 0 {cwire}
cw_sumep sumep 0 {cwire}
cw_sumen sumen 0 {cwire}
cw_sumop sumop 0 {cwire}
cw_sumon sumon 0 {cwire}

.control
* bias point
op
let ctle_out_cm_v = (v(eqp) + v(eqn)) / 2
let ctle_ma = -1e3 * i(vctle)
print ctle_out_cm_v ctle_ma

* response, differential out over differential in
ac dec 40 1meg 30g
let ctle = v(eqp) - v(eqn)
let ctle_db = db(ctle)
meas ac ctle_dc_gain_db find ctle_db at=1e6
meas ac ctle_nyquist_db find ctle_db at=6.25e9
meas ac ctle_max_db max ctle_db
print ctle_dc_gain_db ctle_nyquist_db ctle_max_db

* write the response for the model
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{acfile}} ctle
.endc
