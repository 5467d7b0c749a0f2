* pads' low-frequency level for a 1 V differential source

.include "{{root}}/benches/sub/channel.sp"

vdd vdd 0 {vdd}
vcm vcm 0 0.5
vtxp srcp 0 1.0
vtxn srcn 0 0.0
rtxp srcp txp 50
rtxn srcn txn 50
xch txp txn rxp rxn channel
* attenuator in its direct setting, its outputs open
xpad rxp rxn vcm 0 gp gn vdd 0 pad_term

.control
op
let pad_lf = abs(v(rxp) - v(rxn))
print pad_lf
.endc
