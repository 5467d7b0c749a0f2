* pads, vga1, vga2 and agc_dac on the bench bias, vga2 loaded by its real loads
.include "{{root}}/benches/sub/bias_cgm.sp"

* supplies, one for each block measured
vsupply vdd 0 {{vdd}}
vsupply_vga1 vdd_vga1 0 {{vdd}}
vsupply_vga2 vdd_vga2 0 {{vdd}}
vsupply_dac vdd_dac 0 {{vdd}}
vsupply_bias vdd_bias 0 {{vdd}}
vcm vcm 0 0.5

* differential source with 50 ohm a side
{{source}}
rinp srcp padp 50
rinn srcn padn 50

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

* chain
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd_bias 0 bias_cgm
* attenuator setting, a CMOS level
vatten atten 0 {{atten}}
xpad padp padn vcm atten gp gn vdd 0 pad_term
xvga1 gp gn v1p v1n vc1 ib0 vdd_vga1 0 vga1
xvga2 v1p v1n v2p v2n vc2 ib1 vdd_vga2 0 vga2
xdac agc0 agc1 agc2 agc3 agc4 agc5 vcm ib2 vc1 vc2 vdd_dac 0 agc_dac
{{loads}}

* spare bias outputs on dummy mirrors
nspare5 ib5 ib5 0 0 nmos_lvt l=20n nfin=4
nspare6 ib6 ib6 0 0 nmos_lvt l=20n nfin=4
nspare7 ib7 ib7 0 0 nmos_lvt l=20n nfin=4

* wire load on the chain's nets
cw_gp gp 0 {{cwire}}
cw_gn gn 0 {{cwire}}
cw_v1p v1p 0 {{cwire}}
cw_v1n v1n 0 {{cwire}}
cw_v2p v2p 0 {{cwire}}
cw_v2n v2n 0 {{cwire}}
cw_vc1 vc1 0 {{cwire}}
cw_vc2 vc2 0 {{cwire}}
