* DFE loop: odd summer and slicer deciding 20 mV, tap into the even summer

.include "{{root}}/benches/sub/bias_cgm.sp"

vsupply vdd 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* 6.25 GHz clock, full swing, 50 ohm a side
vckp ckp_src 0 pulse(0 {vdd} 0 15p 15p 65p 160p)
vckn ckn_src 0 pulse({vdd} 0 0 15p 15p 65p 160p)
rckp ckp_src ck0 50
rckn ckn_src ck180 50

* odd input alternating each cycle, changing at the ck180 falling edge
vinp inp 0 pulse({{low}} {{high}} 0 10p 10p 150p 320p)
vinn inn 0 pulse({{high}} {{low}} 0 10p 10p 150p 320p)

* even summer behind a quiet CTLE, as its input impedance shapes the tap's settling
vvgacm vgacm 0 {{vgacm}}
xctle vgacm vgacm eqp eqn ib2 vdd 0 ctle

* taps: odd summer at code 0, even summer at code 31 with tap5 low
vlow low 0 0
vhigh high 0 {vdd}
xsumo inp inn de deb low low low low low low sumop sumon ib1 vdd 0 summer
xso sumop sumon ck180 do dob vdd 0 slicer
xsume eqp eqn do dob high high high high high low sumep sumen ib0 vdd 0 summer
xse sumep sumen ck0 de deb vdd 0 slicer

* trim DACs at code 0, a load on the summers as in the lane
vtrim trim_src 0 0
rtrim trim_src trim 1k
xtrimo trim trim trim trim trim trim sumop sumon ib1 vdd 0 trim_dac
xtrime trim trim trim trim trim trim sumep sumen ib0 vdd 0 trim_dac
vrefp refp 0 0.5
vrefn refn 0 0.5
xserr sumep sumen refp refn ck0 ee eeb vdd 0 error_slicer

* decision loads, demux inputs with their clocks held
xdemo do low o0 o1 vdd 0 demux12
xdeme de low e0 e1 vdd 0 demux12

cw_ck0 ck0 0 {cwire}
cw_ck180 ck180 0 {cwire}
cw_sumop sumop 0 {cwire}
cw_sumon sumon 0 {cwire}
cw_eqp eqp 0 {cwire}
cw_eqn eqn 0 {cwire}
cw_sumep sumep 0 {cwire}
cw_sumen sumen 0 {cwire}
cw_do do 0 {cwire}
cw_dob dob 0 {cwire}
cw_de de 0 {cwire}
cw_deb deb 0 {cwire}

* Start from zero and let the bias generator start up. The operating point of
* the held latches and the generator is not found reliably at ff.
.control
tran 0.5p 2.4n uic
let even = v(sumep) - v(sumen)
let odd = v(sumop) - v(sumon)

* settled tap levels before, between and after the two measured ck180 edges
meas tran level_a find even at=1995p
meas tran level_b find even at=2155p
meas tran level_c find even at=2315p
meas tran odd_before find odd at=1995p
let dfe_input_mv = 1e3 * abs(odd_before)
let dfe_step_a_mv = 1e3 * level_a
let dfe_step_b_mv = 1e3 * level_b
let dfe_step_c_mv = 1e3 * level_c
let target_b = level_a + 0.9 * (level_b - level_a)
let target_c = level_b + 0.9 * (level_c - level_b)

* ck180 edges near 2000 and 2160 ps, and the even output at 90% after each
meas tran edge_b when v(ck180)={{half}} rise=1 td=1990p
meas tran edge_c when v(ck180)={{half}} rise=1 td=2150p
meas tran settle_b when even=target_b cross=1 td=2000p
meas tran settle_c when even=target_c cross=1 td=2160p
let dfe_loop_rise_ps = 1e12 * (settle_b - edge_b)
let dfe_loop_fall_ps = 1e12 * (settle_c - edge_c)
print dfe_loop_rise_ps dfe_loop_fall_ps dfe_step_a_mv dfe_step_b_mv dfe_step_c_mv dfe_input_mv
.endc
