* VGA cascade's gain in mean power on channel-shaped PRBS7, a large launch against a small one

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"
.include "{{txfile}}"

* The gain decks use the same shunt for the AGC DAC's operating point at ff.
.option rshunt=1e10

vsupply vdd 0 {vdd}
vcm vcm 0 0.5

* AGC code
{{codes}}

* large launch
xbias_big ibb0 ibb1 ibb2 ibb3 ibb4 ibb5 ibb6 ibb7 vdd 0 bias_cgm
xtx_big txpb txnb tx_big
xch_big txpb txnb padpb padnb channel
xpad_big padpb padnb vcm 0 gpb gnb vdd 0 pad_term
xvga1_big gpb gnb v1pb v1nb vc1b ibb0 vdd 0 vga1
xvga2_big v1pb v1nb v2pb v2nb vc2b ibb1 vdd 0 vga2
xdac_big agc0 agc1 agc2 agc3 agc4 agc5 vcm ibb2 vc1b vc2b vdd 0 agc_dac
xctle_big v2pb v2nb eqpb eqnb ibb3 vdd 0 ctle
xdet_big v2pb v2nb vdetb ibb4 vdd 0 pdet

* small launch, the linear reference at the same code
xbias_small ibs0 ibs1 ibs2 ibs3 ibs4 ibs5 ibs6 ibs7 vdd 0 bias_cgm
xtx_small txps txns tx_small
xch_small txps txns padps padns channel
xpad_small padps padns vcm 0 gps gns vdd 0 pad_term
xvga1_small gps gns v1ps v1ns vc1s ibs0 vdd 0 vga1
xvga2_small v1ps v1ns v2ps v2ns vc2s ibs1 vdd 0 vga2
xdac_small agc0 agc1 agc2 agc3 agc4 agc5 vcm ibs2 vc1s vc2s vdd 0 agc_dac
xctle_small v2ps v2ns eqps eqns ibs3 vdd 0 ctle
xdet_small v2ps v2ns vdets ibs4 vdd 0 pdet

* spare bias outputs on dummy mirrors
nspare5b ibb5 ibb5 0 0 nmos_lvt l=20n nfin=4
nspare6b ibb6 ibb6 0 0 nmos_lvt l=20n nfin=4
nspare7b ibb7 ibb7 0 0 nmos_lvt l=20n nfin=4
nspare5s ibs5 ibs5 0 0 nmos_lvt l=20n nfin=4
nspare6s ibs6 ibs6 0 0 nmos_lvt l=20n nfin=4
nspare7s ibs7 ibs7 0 0 nmos_lvt l=20n nfin=4

cw_gpb gpb 0 {cwire}
cw_gnb gnb 0 {cwire}
cw_v1pb v1pb 0 {cwire}
cw_v1nb v1nb 0 {cwire}
cw_v2pb v2pb 0 {cwire}
cw_v2nb v2nb 0 {cwire}
cw_eqpb eqpb 0 {cwire}
cw_eqnb eqnb 0 {cwire}
cw_vdetb vdetb 0 {cwire}
cw_gps gps 0 {cwire}
cw_gns gns 0 {cwire}
cw_v1ps v1ps 0 {cwire}
cw_v1ns v1ns 0 {cwire}
cw_v2ps v2ps 0 {cwire}
cw_v2ns v2ns 0 {cwire}
cw_eqps eqps 0 {cwire}
cw_eqns eqns 0 {cwire}
cw_vdets vdets 0 {cwire}

.control
tran 4p {{stop}} 0 8p
let big = v(v2pb) - v(v2nb)
let small = v(v2ps) - v(v2ns)
meas tran big_rms rms big from={{from}} to={{stop}}
meas tran big_avg avg big from={{from}} to={{stop}}
meas tran small_rms rms small from={{from}} to={{stop}}
meas tran small_avg avg small from={{from}} to={{stop}}
print big_rms big_avg small_rms small_avg
let vgao = v(v2pb) - v(v2nb)
let padso = v(padpb) - v(padnb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{wavefile}} vgao padso
.endc
