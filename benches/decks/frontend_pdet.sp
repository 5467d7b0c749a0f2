* detector on channel-shaped PRBS7 at five levels

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"
.include "{{txfile}}"

vsupply vdd 0 {vdd}
vcm vcm 0 0.5
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib6 ib6 0 10k
rib7 ib7 0 10k

* comparators held in reset, each a load on its detector
vckdet ckdet_src 0 0
rckdet ckdet_src ckdet 200
vref vref_src 0 {{vref}}
rref vref_src vref 1k

* 100 mVppd at the channel output
xtx100 txp100 txn100 tx_100
xch100 txp100 txn100 rxp100 rxn100 channel
rtermp100 rxp100 vcm 50
rtermn100 rxn100 vcm 50
xdet100 rxp100 rxn100 vdet100 ib0 vdd 0 pdet
xcmp100 vdet100 vref ckdet dec100 decb100 vdd 0 slicer

* 1 dB below 200 mVppd
xtx178 txp178 txn178 tx_178
xch178 txp178 txn178 rxp178 rxn178 channel
rtermp178 rxp178 vcm 50
rtermn178 rxn178 vcm 50
xdet178 rxp178 rxn178 vdet178 ib1 vdd 0 pdet
xcmp178 vdet178 vref ckdet dec178 decb178 vdd 0 slicer

* 1 dB above 200 mVppd
xtx224 txp224 txn224 tx_224
xch224 txp224 txn224 rxp224 rxn224 channel
rtermp224 rxp224 vcm 50
rtermn224 rxn224 vcm 50
xdet224 rxp224 rxn224 vdet224 ib2 vdd 0 pdet
xcmp224 vdet224 vref ckdet dec224 decb224 vdd 0 slicer

* 400 mVppd
xtx400 txp400 txn400 tx_400
xch400 txp400 txn400 rxp400 rxn400 channel
rtermp400 rxp400 vcm 50
rtermn400 rxn400 vcm 50
xdet400 rxp400 rxn400 vdet400 ib3 vdd 0 pdet
xcmp400 vdet400 vref ckdet dec400 decb400 vdd 0 slicer

* 200 mVppd, the threshold level
xtx200 txp200 txn200 tx_200
xch200 txp200 txn200 rxp200 rxn200 channel
rtermp200 rxp200 vcm 50
rtermn200 rxn200 vcm 50
xdet200 rxp200 rxn200 vdet200 ib4 vdd 0 pdet
xcmp200 vdet200 vref ckdet dec200 decb200 vdd 0 slicer

cw_vdet100 vdet100 0 {cwire}
cw_vdet178 vdet178 0 {cwire}
cw_vdet224 vdet224 0 {cwire}
cw_vdet400 vdet400 0 {cwire}
cw_vdet200 vdet200 0 {cwire}

.control
* Gear with an 8 ps step limit, since the trapezoidal rule at 16 ps and gear
* at 16 ps at ff stalled in the bias generator's start. Against the
* trapezoidal rule at 4 ps every figure of the step moved by under 0.1 mV at tt.
option method=gear
tran 2p {{stop}} 0 8p
meas tran pdet_vdet_200_v avg v(vdet200) from={{from}} to={{stop}}
print pdet_vdet_200_v
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{out}} v(vdet100) v(vdet178) v(vdet200) v(vdet224) v(vdet400)
.endc
