* slicer delay at 20 mV and decisions at 2 mV

* supplies ramp up from zero so the operating point has no latch states to solve
vsupply vdd 0 pwl(0 0 100p {vdd})
vslicer vddsl 0 pwl(0 0 100p {vdd})
vckp ckp_src 0 pulse(0 {vdd} 100p 18.75p 18.75p 61.25p 160p)
vckn ckn_src 0 pulse({vdd} 0 100p 18.75p 18.75p 61.25p 160p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn clk ck180 vdd 0 clkbuf
cw_clk clk 0 {cwire}
cw_ck180 ck180 0 {cwire}

* inputs through the summer's load, changing while clk is low
* Slicer a alternates each period. Slicer b repeats each sign twice, so a
* decision that leans on the one before it shows either way.
vap ap_src 0 pulse({{{common}}+{{half_a}}} {{{common}}-{{half_a}}} 200p 10p 10p 150p 320p)
van an_src 0 pulse({{{common}}-{{half_a}}} {{{common}}+{{half_a}}} 200p 10p 10p 150p 320p)
vbp bp_src 0 pulse({{{common}}+{{half_b}}} {{{common}}-{{half_b}}} 200p 10p 10p 310p 640p)
vbn bn_src 0 pulse({{{common}}-{{half_b}}} {{{common}}+{{half_b}}} 200p 10p 10p 310p 640p)
rap ap_src ap 320
ran an_src an 320
rbp bp_src bp 320
rbn bn_src bn 320

xa ap an clk qa qab vddsl 0 slicer
xb bp bn clk qb qbb vdd 0 slicer

* each output carries a tap pair's gates and a flop
vtail tail 0 0.25
vload load 0 0.5
nla load qa tail 0 nmos_lvt l=20n nfin=32
nlab load qab tail 0 nmos_lvt l=20n nfin=32
nlb load qb tail 0 nmos_lvt l=20n nfin=32
nlbb load qbb tail 0 nmos_lvt l=20n nfin=32
xfa qa ck180 fa vdd 0 dff
xfb qb ck180 fb vdd 0 dff
cw_qa qa 0 {cwire}
cw_qab qab 0 {cwire}
cw_qb qb 0 {cwire}
cw_qbb qbb 0 {cwire}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 1.75n 0 1p
let ina = v(ap) - v(an)
let inb = v(bp) - v(bn)
let oma = v(xa.om)
let opa = v(xa.op)
wrdata slicer.txt v(clk) ina v(qa) oma opa inb v(qb) v(qbb) v(xa.x1) v(xa.x2)
meas tran isl avg i(vslicer) from=440p to=1720p
let slicer_ma = -isl * 1e3
print slicer_ma
.endc
