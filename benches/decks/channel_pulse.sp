* channel ladder, single-bit pulse and loss

.include "{{root}}/benches/sub/channel.sp"

* bench transmitter, 50 ohm a side, linear edges
vtxp txp_src 0 dc 0 ac 1 pwl(0 0 {{edge0}} 0 {{edge1}} 1 {{edge2}} 1 {{edge3}} 0)
vtxn txn_src 0 dc 0 ac 1 180 pwl(0 0 {{edge0}} 0 {{edge1}} -1 {{edge2}} -1 {{edge3}} 0)
rtxp txp_src txp 50
rtxn txn_src txn 50

xchannel txp txn rxp rxn channel

* receiver termination, 50 ohm a side
rrxp rxp 0 50
rrxn rxn 0 50

.control
* The sources swing 1 V each way, so the launched differential pulse is 1 V high
tran {{step}} {{stop}} 0 {{step}}
let pulse = v(rxp) - v(rxn)
wrdata pulse.txt pulse

* With 1 V each way the differential received voltage is S21 itself
ac lin 11 6e9 6.5e9
let s21_db = db(v(rxp) - v(rxn))
meas ac gain_db find s21_db at=6.25e9
let loss_db = -gain_db
echo "channel_spice_loss_db = $&loss_db"
.endc
