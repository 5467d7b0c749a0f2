* back end from the slicers to the second demux stage on synthetic PRBS7

* supplies ramp up from zero so the operating point has no latch states to solve
vsupply vdd 0 pwl(0 0 100p {vdd})
* The level DAC has no latch. It is powered from the start, because its
* reservoirs would take tens of nanoseconds to charge after a ramp.
vdac vdddac 0 {vdd}
vckp ckp_src 0 pulse(0 {vdd} 100p 18.75p 18.75p 61.25p 160p)
vckn ckn_src 0 pulse({vdd} 0 100p 18.75p 18.75p 61.25p 160p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* data at 12.5 Gb/s, +-30 mV, into both summer outputs through their load
vdp dp_src 0 pwl({{data_p}})
vdn dn_src 0 pwl({{data_n}})
rsep dp_src sumep 320
rsen dn_src sumen 320
rsop dp_src sumop 320
rson dn_src sumon 320

* level code 0 through 1 kohm
vcode code_src 0 0
rcode code_src code 1k

* clocks
xclk ckp ckn ck0 ck180 vdd 0 clkbuf
xdiv ck0 ck180 ck3g ck3gb ck1g5 vdd 0 clkdiv

* decisions and error sample
xse sumep sumen ck0 de deb vdd 0 slicer
xso sumop sumon ck180 do dob vdd 0 slicer
xlevel code code code code code refp refn vdddac 0 level_dac
xserr sumep sumen refp refn ck0 ee eeb vdd 0 error_slicer

* tap pair gates of the other phase's summer
vtail tail 0 0.25
vdrain drain 0 0.5
nlde drain de tail 0 nmos_lvt l=20n nfin=32
nldeb drain deb tail 0 nmos_lvt l=20n nfin=32
nldo drain do tail 0 nmos_lvt l=20n nfin=32
nldob drain dob tail 0 nmos_lvt l=20n nfin=32

* retiming and demux, wired as in the lane top
xre de ck180 der vdd 0 dff
xrerr ee ck180 eer vdd 0 dff
xerr eer ck1g5 err vdd 0 dff
xm1e der ck3g e0 e1 vdd 0 demux12
xm1o do ck3g o0 o1 vdd 0 demux12
xm2e1 e1 ck1g5 d4 d0 vdd 0 demux12
xm2o1 o1 ck1g5 d5 d1 vdd 0 demux12
xm2e0 e0 ck1g5 d6 d2 vdd 0 demux12
xm2o0 o0 ck1g5 d7 d3 vdd 0 demux12

* outputs into the logic
cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f
cd3 d3 0 2f
cd4 d4 0 2f
cd5 d5 0 2f
cd6 d6 0 2f
cd7 d7 0 2f
cerr err 0 2f
cck1g5 ck1g5 0 2f

* wire loads
cw_sumep sumep 0 {cwire}
cw_sumen sumen 0 {cwire}
cw_sumop sumop 0 {cwire}
cw_sumon sumon 0 {cwire}
cw_ck0 ck0 0 {cwire}
cw_ck180 ck180 0 {cwire}
cw_ck3g ck3g 0 {cwire}
cw_ck3gb ck3gb 0 {cwire}
cw_de de 0 {cwire}
cw_deb deb 0 {cwire}
cw_do do 0 {cwire}
cw_dob dob 0 {cwire}
cw_refp refp 0 {cwire}
cw_refn refn 0 {cwire}
cw_ee ee 0 {cwire}
cw_eeb eeb 0 {cwire}
cw_der der 0 {cwire}
cw_eer eer 0 {cwire}
cw_e0 e0 0 {cwire}
cw_e1 e1 0 {cwire}
cw_o0 o0 0 {cwire}
cw_o1 o1 0 {cwire}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p {{stop}} 0 1p
wrdata capture.txt v(ck0) v(ck180) v(ck3g) v(ck1g5) v(de) v(do) v(ee) v(der) v(eer) v(e0) v(e1) v(o0) v(o1) v(err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
