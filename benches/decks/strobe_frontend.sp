* front end from the channel to the detector comparator at one AGC code

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"
.include "{{txfile}}"

vsupply vdd 0 {vdd}
vcm vcm 0 0.5
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib7 ib7 0 10k

* strobe from the first decision on, and the threshold
{{clock}}
rckdet ckdet_src ckdet 200
vref vref_src 0 {{vref}}
rref vref_src vref 1k

* Decouple the threshold like the detector's output (Cout), so the comparator's
* kick moves both inputs alike. Behind 1 kohm alone vref fell by 94 mV at each
* rising strobe against 12 mV on vdet, and the comparator said "too large"
* with vdet 4 mV below the threshold at tt.
cvref vref 0 {0.3p*cscale}

* AGC code
{{codes}}

* transmitter, channel and gain control
xtx txp txn tx
xch txp txn rxp rxn channel
* attenuator in its direct setting
xpad rxp rxn vcm 0 gp gn vdd 0 pad_term
xvga1 gp gn v1p v1n vc1 ib0 vdd 0 vga1
xvga2 v1p v1n v2p v2n vc2 ib1 vdd 0 vga2
xdac agc0 agc1 agc2 agc3 agc4 agc5 vcm ib2 vc1 vc2 vdd 0 agc_dac

* detector and its comparator
xdet v2p v2n vdet ib6 vdd 0 pdet
xcmp vdet vref ckdet agcdec agcdecb vdd 0 slicer
cdec agcdec 0 1f

* vga2's other load, the CTLE with both summers behind it
* The summers hold tap code 0 with their decision inputs at the rails.
xctle v2p v2n eqp eqn ib3 vdd 0 ctle
vfbp fbp 0 {vdd}
vfbn fbn 0 0
xsume eqp eqn fbp fbn 0 0 0 0 0 0 sumep sumen ib4 vdd 0 summer
xsumo eqp eqn fbn fbp 0 0 0 0 0 0 sumop sumon ib5 vdd 0 summer

* wire load on every local net
cw_gp gp 0 {cwire}
cw_gn gn 0 {cwire}
cw_v1p v1p 0 {cwire}
cw_v1n v1n 0 {cwire}
cw_v2p v2p 0 {cwire}
cw_v2n v2n 0 {cwire}
cw_vc1 vc1 0 {cwire}
cw_vc2 vc2 0 {cwire}
cw_vdet vdet 0 {cwire}
cw_agcdecb agcdecb 0 {cwire}
cw_eqp eqp 0 {cwire}
cw_eqn eqn 0 {cwire}
cw_sumep sumep 0 {cwire}
cw_sumen sumen 0 {cwire}
cw_sumop sumop 0 {cwire}
cw_sumon sumon 0 {cwire}

* Start the detector's filter nodes at their level for 200 mVppd, from the
* precharge run. From its rest level vdet took about 32 ns to settle at tt,
* and from this start about 24 ns.
{{precharge}}

.control
* Keep the step limit at 8 ps, the pdet step's own. At 16 ps vdet read 0.3 mV
* high at tt.
option method=gear
tran 2p {{stop}} 0 8p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{out}} v(vdet) v(ckdet) v(agcdec)
.endc
