* one bit from the transmitter to the even summer, on transistors

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"

* supply up from the start, as in the lane run, and the analog chain at its
* operating point
vsupply vdd 0 {vdd}
vcm vcm 0 0.5
{{settle}}

* A lone bit from a source held at zero difference. A bit after a run of zeros
* would carry the channel's slow settling from the start of the run, whose
* low-frequency shelves take tens of nanoseconds.
vtxp srcp 0 pwl(0 0.5 {{edge0}} 0.5 {{edge1}} {{high}} {{edge2}} {{high}} {{edge3}} 0.5)
vtxn srcn 0 pwl(0 0.5 {{edge0}} 0.5 {{edge1}} {{low}} {{edge2}} {{low}} {{edge3}} 0.5)
rtxp srcp txp 50
rtxn srcn txn 50
xch txp txn rxp rxn channel

xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib7 ib7 0 10k

{{codes}}

* The analog chain of the lane top, its summers loaded by their slicers with
* the clock held high, as they load them while they sample. With the clock
* still, no kickback falls on the pulse.
vhi hi 0 {vdd}
vlo lo 0 0
* attenuator in its direct setting
xpad rxp rxn vcm 0 gp gn vdd 0 pad_term
xvga1 gp gn v1p v1n vc1 ib0 vdd 0 vga1
xvga2 v1p v1n v2p v2n vc2 ib1 vdd 0 vga2
xdac agc0 agc1 agc2 agc3 agc4 agc5 vcm ib2 vc1 vc2 vdd 0 agc_dac
xdet v2p v2n vdet ib6 vdd 0 pdet
vref vref 0 {{vref}}
xcmp vdet vref hi agcdec agcdecb vdd 0 slicer
xctle v2p v2n eqp eqn ib3 vdd 0 ctle
xsume eqp eqn lo hi tap0 tap1 tap2 tap3 tap4 tap5 sumep sumen ib4 vdd 0 summer
xsumo eqp eqn lo hi tap0 tap1 tap2 tap3 tap4 tap5 sumop sumon ib5 vdd 0 summer
xtrime trime0 trime1 trime2 trime3 trime4 trime5 sumep sumen ib4 vdd 0 trim_dac
xtrimo trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 sumop sumon ib5 vdd 0 trim_dac
xse sumep sumen hi de deb vdd 0 slicer
xso sumop sumon hi do dob vdd 0 slicer
xlevel elev0 elev1 elev2 elev3 elev4 refp refn vdd 0 level_dac
xserr sumep sumen refp refn hi ee eeb vdd 0 error_slicer
.include "{{root}}/benches/decks/lane_wires.sp"

.control
option klu
tran 0.5p {{stop}} 0 2p
linearize
let even = v(sumep) - v(sumen)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{dir}}/{{out}}/pulse.txt even
.endc
