* summer gain behind the CTLE, and delvtrand on single devices

.include "{{root}}/benches/sub/bias_cgm.sp"

vsupply vdd 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib2 ib2 0 10k
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* CTLE input at the pads' common mode, which the VGAs carry, 1 V differential
vinp inp 0 dc {{incm}} ac 0.5
vinn inn 0 dc {{incm}} ac 0.5 180
xctle inp inn eqp eqn ib1 vdd 0 ctle

* taps at code 0, feedback as a run of zeros leaves it, through 1 kohm
vlow low 0 0
vhigh high 0 {vdd}
rfbp low fbp 1k
rfbn high fbn 1k
rtap low tap 1k
xsum eqp eqn fbp fbn tap tap tap tap tap tap outp outn ib0 vdd 0 summer

* even load, clock held high so the input pairs conduct
vclk clk 0 {vdd}
vlevel level 0 0.5
xslicer outp outn clk q qb vdd 0 slicer
xerror outp outn level level clk errq errqb vdd 0 error_slicer

cw_eqp eqp 0 {cwire}
cw_eqn eqn 0 {cwire}
cw_outp outp 0 {cwire}
cw_outn outn 0 {cwire}
cw_fbp fbp 0 {cwire}
cw_fbn fbn 0 {cwire}
cw_tap tap 0 {cwire}

* diodes at 2.5 uA a fin, with and without a 10 mV delvtrand
idn0 vdd gn0 10u
idn1 vdd gn1 10u
nn0 gn0 gn0 0 0 nmos_lvt l=20n nfin=4
nn1 gn1 gn1 0 0 nmos_lvt l=20n nfin=4 delvtrand=10m
idp0 gp0 0 10u
idp1 gp1 0 10u
np0 gp0 gp0 vdd vdd pmos_lvt l=20n nfin=4
np1 gp1 gp1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand=10m

.control
op
let offset_in_cm_v = (v(eqp) + v(eqn)) / 2
let offset_out_cm_v = (v(outp) + v(outn)) / 2
let delvtrand_n_mv = 1e3 * (v(gn1) - v(gn0))
let delvtrand_p_mv = 1e3 * (v(gp0) - v(gp1))
print offset_in_cm_v offset_out_cm_v delvtrand_n_mv delvtrand_p_mv

ac lin 1 1meg 1meg
let summer = (v(outp) - v(outn)) / (v(eqp) - v(eqn))
let offset_summer_gain = mag(summer)
print offset_summer_gain
.endc
