* noise at the even summer output, pads to summers with their slicers

.include "{{root}}/benches/sub/bias_cgm.sp"

* Each node gets 10 Gohm to ground so that the operating point converges at
* ff on the high codes, as in the gain decks.
.option rshunt=1e10

vsupply vdd 0 {vdd}
vcm vcm 0 0.5

* channel as its 50 ohm a side, 1 V differential open circuit
vinp srcp vcm dc 0 ac 0.5
vinn srcn vcm dc 0 ac 0.5 180
rinp srcp rxp 50
rinn srcn rxn 50

xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib7 ib7 0 10k

{{codes}}

* analog chain of the lane top, slicers clocked high as while they sample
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
* whole chain over the open-circuit source, to check the model's cascade
ac dec 20 1meg 100g
let chain = v(sumep) - v(sumen)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{chainfile}} chain

noise v(sumep, sumen) vinp dec 20 {{lowest}} 100g
setplot noise2
let noise_summer_mv_rms = 1e3 * onoise_total
echo "noise_summer_mv_rms = $&noise_summer_mv_rms"
.endc
