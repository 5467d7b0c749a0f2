* detector on channel-shaped PRBS7 at three launch swings

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"
.include "{{txfile}}"

vsupply vdd 0 {vdd}
vsupply200 vdd200 0 {vdd}
vcm vcm 0 0.5
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* The strobe runs every three PRBS7 periods, near the logic's 32 ns, so that
* its kickback lands at the same place in both averaging windows.
vckdet ckdet_src 0 pulse(0 {vdd} 5n 50p 50p {{strobe_high}} {{strobe}})
rckdet ckdet_src ckdet 200
vref vref_src 0 0.45
rref vref_src vref 1k

* 100 mVppd at the channel output
xtx100 txp100 txn100 tx_100
xch100 txp100 txn100 rxp100 rxn100 channel
rtermp100 rxp100 vcm 50
rtermn100 rxn100 vcm 50
xdet100 rxp100 rxn100 vdet100 ib0 vdd 0 pdet
xcmp100 vdet100 vref ckdet dec100 decb100 vdd 0 slicer

* 200 mVppd, the threshold level
xtx200 txp200 txn200 tx_200
xch200 txp200 txn200 rxp200 rxn200 channel
rtermp200 rxp200 vcm 50
rtermn200 rxn200 vcm 50
xdet200 rxp200 rxn200 vdet200 ib1 vdd200 0 pdet
xcmp200 vdet200 vref ckdet dec200 decb200 vdd 0 slicer

* 400 mVppd
xtx400 txp400 txn400 tx_400
xch400 txp400 txn400 rxp400 rxn400 channel
rtermp400 rxp400 vcm 50
rtermn400 rxn400 vcm 50
xdet400 rxp400 rxn400 vdet400 ib2 vdd 0 pdet
xcmp400 vdet400 vref ckdet dec400 decb400 vdd 0 slicer

cw_vdet100 vdet100 0 {cwire}
cw_vdet200 vdet200 0 {cwire}
cw_vdet400 vdet400 0 {cwire}

.control
* A 4 ps step moved the averages by under 0.5 mV against 1 ps at tt.
tran 4p {{stop}}

* average vdet over the last strobe period and the one before
meas tran pdet_vdet_100_v avg v(vdet100) from={{last}} to={{stop}}
meas tran pdet_vdet_200_v avg v(vdet200) from={{last}} to={{stop}}
meas tran pdet_vdet_400_v avg v(vdet400) from={{last}} to={{stop}}
meas tran pdet_before_100_v avg v(vdet100) from={{before}} to={{last}}
meas tran pdet_before_200_v avg v(vdet200) from={{before}} to={{last}}
meas tran pdet_before_400_v avg v(vdet400) from={{before}} to={{last}}

* supply of the 200 mVppd detector
meas tran pdet_supply_a avg i(vsupply200) from={{before}} to={{stop}}
let pdet_ma = -1e3 * pdet_supply_a
print pdet_vdet_100_v pdet_vdet_200_v pdet_vdet_400_v
print pdet_before_100_v pdet_before_200_v pdet_before_400_v pdet_ma
.endc
