* detector at 200 mVppd with its comparator strobed as in the lane

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"
.include "{{txfile}}"

vsupply vdd 0 {vdd}
vsupplydet vdddet 0 {vdd}
vcm vcm 0 0.5
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib1 ib1 0 10k
rib2 ib2 0 10k
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* logic strobe every 32 ns and the threshold, as in the lane deck
vckdet ckdet_src 0 pulse(0 {vdd} 8n 50p 50p 15.95n 32n)
rckdet ckdet_src ckdet 200
vref vref_src 0 {{vref}}
rref vref_src vref 1k

xtx txp txn tx_200
xch txp txn rxp rxn channel
rtermp rxp vcm 50
rtermn rxn vcm 50
xdet rxp rxn vdet ib0 vdddet 0 pdet
xcmp vdet vref ckdet dec decb vdd 0 slicer
cw_vdet vdet 0 {cwire}
cdec dec 0 1f

.control
option method=gear
tran 2p {{stop}} 0 8p
meas tran pdet_supply_a avg i(vsupplydet) from={{after}} to={{stop}}
let pdet_ma = -1e3 * pdet_supply_a
print pdet_ma
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{out}} v(vdet) v(ckdet) v(dec)
.endc
