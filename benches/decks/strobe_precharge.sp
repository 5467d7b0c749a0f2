* detector alone at the loop's target level, for the strobe runs' start

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"
.include "{{txfile}}"

vsupply vdd 0 {vdd}
vcm vcm 0 0.5
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib0 ib0 0 10k
rib1 ib1 0 10k
rib2 ib2 0 10k
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib7 ib7 0 10k

* 200 mVppd at the channel output, as in the pdet step
xtx txp txn tx_target
xch txp txn rxp rxn channel
rtermp rxp vcm 50
rtermn rxn vcm 50
xdet rxp rxn vdet ib6 vdd 0 pdet
cw_vdet vdet 0 {cwire}

.control
option method=gear
tran 2p {{stop}} 0 8p
meas tran mean_vdet avg v(vdet) from={{from}} to={{stop}}
meas tran mean_sq avg v(xdet.sq) from={{from}} to={{stop}}
meas tran mean_mid avg v(xdet.mid) from={{from}} to={{stop}}
meas tran mean_pm avg v(xdet.pm) from={{from}} to={{stop}}
let precharge_vdet = mean_vdet
let precharge_sq = mean_sq
let precharge_mid = mean_mid
let precharge_pm = mean_pm
print precharge_vdet precharge_sq precharge_mid precharge_pm
.endc
