* stage gains against their own control voltage, for the string's fit
.include "{{root}}/benches/sub/bias_cgm.sp"
* Every node gets a 10 Gohm shunt, as in the gain table's deck.
.option rshunt=1e10

* supply and termination common mode
vsupply vdd 0 {{vdd}}
vcm vcm 0 0.5

* differential source with 50 ohm a side
vinp srcp vcm dc 0 ac 0.5
vinn srcn vcm dc 0 ac 0.5 180
rinp srcp padp 50
rinn srcn padn 50

* control voltages through about the string's own impedance
vctl1 vc1_src 0 {{hold}}
vctl2 vc2_src 0 {{hold}}
rctl1 vc1_src vc1 2k
rctl2 vc2_src vc2 2k

* chain
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
xpad padp padn vcm vdd 0 pad_term
xvga1 padp padn v1p v1n vc1 ib0 vdd 0 vga1
xvga2 v1p v1n v2p v2n vc2 ib1 vdd 0 vga2
{{loads}}

* spare bias outputs on dummy mirrors
nspare2 ib2 ib2 0 0 nmos_lvt l=20n nfin=4
nspare5 ib5 ib5 0 0 nmos_lvt l=20n nfin=4
nspare6 ib6 ib6 0 0 nmos_lvt l=20n nfin=4
nspare7 ib7 ib7 0 0 nmos_lvt l=20n nfin=4

* wire load on the chain's nets
cw_v1p v1p 0 {{cwire}}
cw_v1n v1n 0 {{cwire}}
cw_v2p v2p 0 {{cwire}}
cw_v2n v2n 0 {{cwire}}
cw_vc1 vc1 0 {{cwire}}
cw_vc2 vc2 0 {{cwire}}

.control
* sweep vga1 with vga2 held
foreach control {{points}}
  alter vctl1 dc = $control
  ac lin 1 100meg 100meg
  let gain = db(v(v1p) - v(v1n)) - db(v(padp) - v(padn))
  echo "curve vga1 $control $&gain"
  destroy all
end
alter vctl1 dc = {{hold}}

* sweep vga2 with vga1 held
foreach control {{points}}
  alter vctl2 dc = $control
  ac lin 1 100meg 100meg
  let gain = db(v(v2p) - v(v2n)) - db(v(v1p) - v(v1n))
  echo "curve vga2 $control $&gain"
  destroy all
end
.endc
