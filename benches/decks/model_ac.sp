* pads and VGA responses at one code, for the lane model
.option rshunt=1e10

.control
ac dec 20 1meg 100g

* pads over the open-circuit source, vga2 over the pads
let pads = v(padp) - v(padn)
let vga = (v(v2p) - v(v2n)) / (v(padp) - v(padn))
let vga_db = db(vga)
meas ac model_ac_gain_db find vga_db at=100meg
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {{padsfile}} pads
wrdata {{vgafile}} vga
.endc
