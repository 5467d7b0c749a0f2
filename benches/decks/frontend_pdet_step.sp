* detector stepped up 3 dB from 200 mVppd and back

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"
.include "{{txfile}}"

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

* comparator held in reset, so no kick hides the settling
vckdet ckdet_src 0 0
rckdet ckdet_src ckdet 200
vref vref_src 0 {{vref}}
rref vref_src vref 1k

xtx txp txn tx_step
xch txp txn rxp rxn channel
rtermp rxp vcm 50
rtermn rxn vcm 50
xdet rxp rxn vdet ib0 vdd 0 pdet
xcmp vdet vref ckdet dec decb vdd 0 slicer
cw_vdet vdet 0 {cwire}

.control
option method=gear
tran 2p {{stop}} 0 8p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{out}} v(vdet)
.endc
