* clock buffer and dividers with the lane's clock loads

* supplies ramp up from zero so the operating point has no latch states to solve
vsupply vdd 0 pwl(0 0 100p {vdd})
vclk vddclk 0 pwl(0 0 100p {vdd})
vdiv vdddiv 0 pwl(0 0 100p {vdd})

* bench clock, 15 ps edges through 50 ohm
vckp ckp_src 0 pulse(0 {vdd} 100p 18.75p 18.75p 61.25p 160p)
vckn ckn_src 0 pulse({vdd} 0 100p 18.75p 18.75p 61.25p 160p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

xclk ckp ckn ck0 ck180 vddclk 0 clkbuf
xdiv ck0 ck180 ck3g ck3gb ck1g5 vdddiv 0 clkdiv
cw_ck0 ck0 0 {cwire}
cw_ck180 ck180 0 {cwire}
cw_ck3g ck3g 0 {cwire}
cw_ck3gb ck3gb 0 {cwire}
cw_ck1g5 ck1g5 0 {cwire}

* slicers and retiming flops on the two phases
vcm cm 0 0.5
vrefp refp 0 0.5
vrefn refn 0 0.47
xse cm cm ck0 de deb vdd 0 slicer
xserr cm cm refp refn ck0 ee eeb vdd 0 error_slicer
xso cm cm ck180 do dob vdd 0 slicer
xre de ck180 der vdd 0 dff
xrerr ee ck180 eer vdd 0 dff
xerr eer ck1g5 err vdd 0 dff

* demux load, first stage fed with a 6.25 Gb/s 1010 pattern
vdat dat_src 0 pulse(0 {vdd} 180p 15p 15p 145p 320p)
rdat dat_src dat 500
xm1e dat ck3g e0 e1 vdddiv 0 demux12
xm1o dat ck3g o0 o1 vdddiv 0 demux12
xm2a e0 ck1g5 d0 d1 vdddiv 0 demux12
xm2b e1 ck1g5 d2 d3 vdddiv 0 demux12
xm2c o0 ck1g5 d4 d5 vdddiv 0 demux12
xm2d o1 ck1g5 d6 d7 vdddiv 0 demux12
cout ck1g5 0 2f

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 2.1n 0 1p
wrdata clock.txt v(ck0) v(ck180) v(ck3g) v(ck3gb) v(ck1g5)
meas tran iclk avg i(vclk) from=700p to=1980p
meas tran idiv avg i(vdiv) from=700p to=1980p
let clkbuf_ma = -iclk * 1e3
let clkdiv_ma = -idiv * 1e3
print clkbuf_ma clkdiv_ma
.endc
