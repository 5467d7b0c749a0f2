* small-signal response from the transmitter to the even summer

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

{{codes}}

* The analog chain of the lane top, its summers loaded by their slicers.
* The clocked back end is left out: its latches leave the operating point
* without a unique solution. The slicers' clock is held high, so each loads
* its summer as it does while it samples.
vhi hi 0 {vdd}
vlo lo 0 0
xpad rxp rxn vcm vdd 0 pad_term
xvga1 rxp rxn v1p v1n vc1 ib0 vdd 0 vga1
xvga2 v1p v1n v2p v2n vc2 ib1 vdd 0 vga2
xdac agc0 agc1 agc2 agc3 agc4 agc5 vcm ib2 vc1 vc2 vdd 0 agc_dac
xdet v2p v2n vdet ib6 vdd 0 pdet
xcmp vdet vref hi agcdec agcdecb vdd 0 slicer
vref vref 0 {{vref}}
xctle v2p v2n eqp eqn ib3 vdd 0 ctle
xsume eqp eqn lo hi tap0 tap1 tap2 tap3 tap4 tap5 sumep sumen ib4 vdd 0 summer
xsumo eqp eqn lo hi tap0 tap1 tap2 tap3 tap4 tap5 sumop sumon ib5 vdd 0 summer
xse sumep sumen hi de deb vdd 0 slicer
xso sumop sumon hi do dob vdd 0 slicer
xlevel elev0 elev1 elev2 elev3 elev4 refp refn vdd 0 level_dac
xserr sumep sumen refp refn hi ee eeb vdd 0 error_slicer
.include "{{root}}/benches/decks/lane_wires.sp"

.control
ac dec 40 10meg 60g
let even = v(sumep) - v(sumen)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{dir}}/{{out}}/even.txt even
let pad_lf = abs(v(rxp)[0] - v(rxn)[0])
print pad_lf
.endc
