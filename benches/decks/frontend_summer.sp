* summer driven by the CTLE, with the even phase's slicer and error slicer as load

.include "{{root}}/benches/sub/bias_cgm.sp"

vsupply vdd 0 {vdd}
vsummer vddsum 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias_cgm
rib2 ib2 0 10k
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k
rib6 ib6 0 10k
rib7 ib7 0 10k

* CTLE input at vga2's common mode, 1 V differential
vinp inp 0 dc {{vgacm}} ac 0.5
vinn inn 0 dc {{vgacm}} ac 0.5 180
xctle inp inn eqp eqn ib1 vdd 0 ctle

* decision with real edges, rising at 100 ps
vfbp fbp_src 0 dc 0 pulse(0 {vdd} 100p 10p 10p 1n 2n)
vfbn fbn_src 0 dc {vdd} pulse({vdd} 0 100p 10p 10p 1n 2n)
rfbp fbp_src fbp 100
rfbn fbn_src fbn 100

* tap code through 1 kohm
vtap0 tap0_src 0 0
vtap1 tap1_src 0 0
vtap2 tap2_src 0 0
vtap3 tap3_src 0 0
vtap4 tap4_src 0 0
vtap5 tap5_src 0 0
rtap0 tap0_src tap0 1k
rtap1 tap1_src tap1 1k
rtap2 tap2_src tap2 1k
rtap3 tap3_src tap3 1k
rtap4 tap4_src tap4 1k
rtap5 tap5_src tap5 1k

xsum eqp eqn fbp fbn tap0 tap1 tap2 tap3 tap4 tap5 outp outn ib0 vddsum 0 summer

* trim DAC at code 0, a load on the summer as in the lane
vtrim trim_src 0 0
rtrim trim_src trim 1k
xtrim trim trim trim trim trim trim outp outn ib0 vdd 0 trim_dac

* even load, clock held high so the input pairs conduct
vclk clk 0 {vdd}
vrefp refp 0 0.5
vrefn refn 0 0.5
xslicer outp outn clk q qb vdd 0 slicer
xerror outp outn refp refn clk errq errqb vdd 0 error_slicer

* differential test current, off except for the impedance run
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

cw_eqp eqp 0 {cwire}
cw_eqn eqn 0 {cwire}
cw_outp outp 0 {cwire}
cw_outn outn 0 {cwire}
cw_fbp fbp 0 {cwire}
cw_fbn fbn 0 {cwire}

.control
* bias point at code 0
op
let summer_out_cm_v = (v(outp) + v(outn)) / 2
let summer_ma = -1e3 * i(vsummer)
let summer_in_cm_v = (v(eqp) + v(eqn)) / 2
print summer_out_cm_v summer_ma summer_in_cm_v

* gain and bandwidth from the summer's own input
ac dec 40 1meg 100g
let summer = (v(outp) - v(outn)) / (v(eqp) - v(eqn))
let summer_mag = mag(summer)
meas ac summer_gain find summer_mag at=1e6
let summer_corner = summer_gain / sqrt(2)
meas ac summer_f3db when summer_mag=summer_corner fall=1
let summer_tau_ps = 1e12 / (2 * pi * summer_f3db)
print summer_gain summer_tau_ps

* write the response for the model
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{acfile}} summer

* differential load a side, inputs quiet
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @ioutp[acmag] = 1
alter @ioutn[acmag] = 1
alter @ioutn[acphase] = 180
ac lin 1 1meg 1meg
let summer_load_ohm = real(v(outp) - v(outn)) / 2
print summer_load_ohm
alter @ioutp[acmag] = 0
alter @ioutn[acmag] = 0

* tap at codes 0 and 31, both decisions and both signs
alter @vfbp[dc] = {{vdd}}
alter @vfbn[dc] = 0
op
let d0_fb1 = v(outp) - v(outn)
print d0_fb1
alter @vfbp[dc] = 0
alter @vfbn[dc] = {{vdd}}
op
let d0_fb0 = v(outp) - v(outn)
print d0_fb0
alter @vtap0[dc] = {{vdd}}
alter @vtap1[dc] = {{vdd}}
alter @vtap2[dc] = {{vdd}}
alter @vtap3[dc] = {{vdd}}
alter @vtap4[dc] = {{vdd}}
op
let d31_s0_fb0 = v(outp) - v(outn)
let summer_full_cm_v = (v(outp) + v(outn)) / 2
let summer_full_ma = -1e3 * i(vsummer)
print d31_s0_fb0 summer_full_cm_v summer_full_ma
set before = "$&d31_s0_fb0"
alter @vfbp[dc] = {{vdd}}
alter @vfbn[dc] = 0
op
let d31_s0_fb1 = v(outp) - v(outn)
print d31_s0_fb1
let tap_target = $before + 0.9 * (d31_s0_fb1 - $before)
set target = "$&tap_target"
alter @vtap5[dc] = {{vdd}}
op
let d31_s1_fb1 = v(outp) - v(outn)
print d31_s1_fb1
alter @vfbp[dc] = 0
alter @vfbn[dc] = {{vdd}}
op
let d31_s1_fb0 = v(outp) - v(outn)
print d31_s1_fb0

* time the tap step at code 31 and tap5 low to 90%
alter @vtap5[dc] = 0
tran 0.2p 400p
let tap_diff = v(outp) - v(outn)
meas tran tap_edge when v(fbp)={{half}} rise=1
meas tran tap_settled when tap_diff=$target fall=1
let summer_settle_ps = 1e12 * (tap_settled - tap_edge)
print summer_settle_ps
.endc
