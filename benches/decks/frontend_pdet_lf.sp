* low-frequency level from the transmitter to the detector's terminated input

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"

vsupply vdd 0 {vdd}
vcm vcm 0 0.5
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib1 ib1 0 10k
rib2 ib2 0 10k
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* open-circuit source of 1 V differential behind 50 ohm a side
vtxp srcp 0 dc 0.5 ac 0.5
vtxn srcn 0 dc 0.5 ac 0.5 180
rtxp srcp txp 50
rtxn srcn txn 50
xch txp txn rxp rxn channel
rtermp rxp vcm 50
rtermn rxn vcm 50
xdet rxp rxn vdet ib0 vdd 0 pdet

.control
ac lin 1 1meg 1meg
let pdet_channel_lf = mag(v(rxp) - v(rxn))
print pdet_channel_lf
.endc
