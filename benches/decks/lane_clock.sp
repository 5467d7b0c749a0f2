* clock delay from the bench clock to ck0 with the lane's loads

.include "{{root}}/circuits/rx_lane.sp"
.include "{{root}}/benches/sub/bias_cgm.sp"

vsupply vdd 0 pwl(0 0 200p {vdd})
vcm vcm 0 pwl(0 0 200p 0.5)
rinp rxp vcm 50
rinn rxn vcm 50

xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib7 ib7 0 10k

vckp ckp_src 0 pulse(0 {vdd} 100p 15p 15p 65p 160p)
vckn ckn_src 0 pulse({vdd} 0 100p 15p 15p 65p 160p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
vckdet ckdet 0 0
vref vref 0 0.45

{{codes}}

xlane rxp rxn vcm ckp ckn ckdet vref ib0 ib1 ib2 ib3 ib4 ib5 ib6
+ agc0 agc1 agc2 agc3 agc4 agc5 tap0 tap1 tap2 tap3 tap4 tap5
+ elev0 elev1 elev2 elev3 elev4 trime0 trime1 trime2 trime3 trime4 trime5
+ trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 atten d0 d1 d2 d3 d4 d5 d6 d7 ck1g5 err agcdec vdd 0 rx_lane

.control
option klu
tran 0.5p 1.6n 0 1p uic
meas tran tsrc when v(ckp_src)={vdd}/2 rise=7
meas tran tck0 when v(xlane.ck0)={vdd}/2 rise=1 td=1.06n
let clkbuf_delay = (tck0 - tsrc) * 1e12
print clkbuf_delay
.endc
