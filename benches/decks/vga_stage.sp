* stage bandwidth, common mode and currents at one code
.option rshunt=1e10

.control
op
let vga1_cm = (v(v1p) + v(v1n)) / 2
let vga2_cm = (v(v2p) + v(v2n)) / 2
let vga1_ma = -i(vsupply_vga1) * 1e3
let vga2_ma = -i(vsupply_vga2) * 1e3
let dac_ua = -i(vsupply_dac) * 1e6
let bias_ua = -i(vsupply_bias) * 1e6
let vc1_v = v(vc1)
let vc2_v = v(vc2)
echo "vga1_cm = $&vga1_cm"
echo "vga2_cm = $&vga2_cm"
echo "vga1_ma = $&vga1_ma"
echo "vga2_ma = $&vga2_ma"
echo "dac_ua = $&dac_ua"
echo "bias_ua = $&bias_ua"
echo "vc1_v = $&vc1_v"
echo "vc2_v = $&vc2_v"

* each stage against its own input, so the pads' pole stays out
ac dec 40 100meg 200g
let stage1 = db(v(v1p) - v(v1n)) - db(v(padp) - v(padn))
let stage2 = db(v(v2p) - v(v2n)) - db(v(v1p) - v(v1n))
meas ac stage1_lf find stage1 at=100meg
meas ac stage2_lf find stage2 at=100meg
let stage1_cut = stage1_lf - 3
let stage2_cut = stage2_lf - 3
meas ac vga1_bw when stage1=stage1_cut fall=last
meas ac vga2_bw when stage2=stage2_cut fall=last
.endc
