* agc_dac string at one code, for the string's fit
.include "{{root}}/benches/sub/bias_cgm.sp"
.option rshunt=1e10

* supply and termination common mode
vsupply vdd 0 {{vdd}}
vcm vcm 0 0.5

* code bits, CMOS levels through 1 kohm
vagc0 agc0_src 0 {{agc0}}
vagc1 agc1_src 0 {{agc1}}
vagc2 agc2_src 0 {{agc2}}
vagc3 agc3_src 0 {{agc3}}
vagc4 agc4_src 0 {{agc4}}
vagc5 agc5_src 0 {{agc5}}
ragc0 agc0_src agc0 1k
ragc1 agc1_src agc1 1k
ragc2 agc2_src agc2 1k
ragc3 agc3_src agc3 1k
ragc4 agc4_src agc4 1k
ragc5 agc5_src agc5 1k

* DAC with the wipers on their wire loads
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
xdac agc0 agc1 agc2 agc3 agc4 agc5 vcm ib2 vc1 vc2 vdd 0 agc_dac
cw_vc1 vc1 0 {{cwire}}
cw_vc2 vc2 0 {{cwire}}

* spare bias outputs on dummy mirrors
nspare0 ib0 ib0 0 0 nmos_lvt l=20n nfin=4
nspare1 ib1 ib1 0 0 nmos_lvt l=20n nfin=4
nspare3 ib3 ib3 0 0 nmos_lvt l=20n nfin=4
nspare4 ib4 ib4 0 0 nmos_lvt l=20n nfin=4
nspare5 ib5 ib5 0 0 nmos_lvt l=20n nfin=4
nspare6 ib6 ib6 0 0 nmos_lvt l=20n nfin=4
nspare7 ib7 ib7 0 0 nmos_lvt l=20n nfin=4

.control
op
let base = v(xdac.base)
let top = v(xdac.tap63)
let wiper = v(vc1)
echo "string_base_v = $&base"
echo "string_top_v = $&top"
echo "string_vc1_v = $&wiper"
.endc
