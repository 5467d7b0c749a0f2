* lane small-signal response from the transmitter to the summers

.include "{{root}}/circuits/rx_lane.sp"
.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"

vsupply vdd 0 {vdd}
vcm vcm 0 0.5

* transmitter source, 1 V differential
vtxp srcp 0 dc 0.5 ac 0.5
vtxn srcn 0 dc 0.5 ac 0.5 180
rtxp srcp txp 50
rtxn srcn txn 50
xch txp txn rxp rxn channel

xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib7 ib7 vdd 1

* clock held with ck0 high, so the even slicers load their summers as they sample
vckp ckp 0 {vdd}
vckn ckn 0 0
vckdet ckdet 0 0
vref vref 0 {{vref}}

{{codes}}

xlane rxp rxn vcm ckp ckn ckdet vref ib0 ib1 ib2 ib3 ib4 ib5 ib6
+ agc0 agc1 agc2 agc3 agc4 agc5 tap0 tap1 tap2 tap3 tap4 tap5
+ elev0 elev1 elev2 elev3 elev4 d0 d1 d2 d3 d4 d5 d6 d7 ck1g5 err agcdec vdd 0 rx_lane

.control
ac dec 40 10meg 60g
let even = v(xlane.sumep) - v(xlane.sumen)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{dir}}/{{out}}/even.txt even
let pad_lf = abs(v(rxp)[0] - v(rxn)[0])
print pad_lf
.endc
