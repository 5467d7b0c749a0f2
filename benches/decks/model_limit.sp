* limiting of the CTLE and the even summer, pulses at vga2's common mode

.include "{{root}}/benches/sub/bias_cgm.sp"

vsupply vdd 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* pulse train about the common mode through 50 ohm a side
vcm cm 0 {{incm}}
.include "{{sourcefile}}"
rinp srcp inp 50
rinn srcn inn 50
xctle inp inn eqp eqn ib0 vdd 0 ctle

* both summers at tap code 0 on the CTLE, decisions and clock held
vlow low 0 0
vhigh high 0 {vdd}
xsume eqp eqn high low low low low low low low sumep sumen ib1 vdd 0 summer
xsumo eqp eqn high low low low low low low low sumop sumon ib2 vdd 0 summer
* trim DACs at code 0, a load on the summers as in the lane
vtrim trim_src 0 0
rtrim trim_src trim 1k
xtrime trim trim trim trim trim trim sumep sumen ib1 vdd 0 trim_dac
xtrimo trim trim trim trim trim trim sumop sumon ib2 vdd 0 trim_dac
xse sumep sumen high de deb vdd 0 slicer
xso sumop sumon high do dob vdd 0 slicer
vrefp refp 0 0.5
vrefn refn 0 0.5
xserr sumep sumen refp refn high ee eeb vdd 0 error_slicer

cw_inp inp 0 {cwire}
cw_inn inn 0 {cwire}
cw_eqp eqp 0 {cwire}
cw_eqn eqn 0 {cwire}
cw_sumep sumep 0 {cwire}
cw_sumen sumen 0 {cwire}
cw_sumop sumop 0 {cwire}
cw_sumon sumon 0 {cwire}

.control
tran 1p {{stop}} 0 {{maxstep}}
let input = v(inp) - v(inn)
let summer = v(sumep) - v(sumen)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{wavefile}} input summer
.endc
