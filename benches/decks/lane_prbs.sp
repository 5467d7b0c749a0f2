* transistor lane, PRBS7 through the channel

.include "{{lane}}"
{{mismatch}}
.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{root}}/benches/sub/channel.sp"
.include "{{dir}}/{{run}}/tx.sp"

* supply up from the start, the bias generator's current included
* The flip-flops and latches have no unique operating point. The start cards
* hold their nodes at zero through it, as a start from zero would leave them,
* and set the analog front end, the channel and the bias to the operating point
* of the lane without its clocked cells.
vsupply vdd 0 {vdd}
vcm vcm 0 {{vcm}}
{{settle}}

* bench transmitter and channel
xtx txp txn tx
xch txp txn rxp rxn channel

* constant-gm bias, seven outputs used
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib7 ib7 0 10k

* 6.25 GHz clock, full swing, 50 ohm a side
vckp ckp_src 0 pulse(0 {vdd} {{clock_delay}} 15p 15p 65p 160p)
vckn ckn_src 0 pulse({vdd} 0 {{clock_delay}} 15p 15p 65p 160p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* detector strobe and threshold
vckdet ckdet_src 0 pulse(0 {vdd} 8n 50p 50p 15.95n 32n)
rckdet ckdet_src ckdet 200
vref vref_src 0 {{vref}}
rref vref_src vref 1k

* codes
{{codes}}

xlane rxp rxn vcm ckp ckn ckdet vref ib0 ib1 ib2 ib3 ib4 ib5 ib6
+ agc0 agc1 agc2 agc3 agc4 agc5 tap0 tap1 tap2 tap3 tap4 tap5
+ elev0 elev1 elev2 elev3 elev4 trime0 trime1 trime2 trime3 trime4 trime5
+ trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 atten d0 d1 d2 d3 d4 d5 d6 d7 ck1g5 err agcdec vdd 0 rx_lane

* output loads, one gate each
cd0 d0 0 1f
cd1 d1 0 1f
cd2 d2 0 1f
cd3 d3 0 1f
cd4 d4 0 1f
cd5 d5 0 1f
cd6 d6 0 1f
cd7 d7 0 1f
cck ck1g5 0 2f
cerr err 0 1f
cdec agcdec 0 1f

.control
save v(txp) v(txn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(ck1g5) v(err) v(agcdec)
+ v(xlane.ck0) v(xlane.ck180) v(xlane.sumep) v(xlane.sumen) v(xlane.sumop) v(xlane.sumon)
+ v(xlane.ee) v(xlane.eer) i(vsupply)
option klu
tran 0.5p {{stop}} 0 4p
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{dir}}/{{run}}/waves.txt v(txp) v(txn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(ck1g5) v(err) v(agcdec) v(xlane.ck0) v(xlane.ck180) v(xlane.sumep) v(xlane.sumen)
+ v(xlane.sumop) v(xlane.sumon) v(xlane.ee) v(xlane.eer) i(vsupply)
.endc
