* large-signal gain at 1 GHz
.option rshunt=1e10

.control
tran 2p 3n 0 2p
let pads = v(padp) - v(padn)
let out = v(v2p) - v(v2n)
meas tran swing_pads pp pads from=2n to=3n
meas tran swing_out pp out from=2n to=3n
echo "pad_pp = $&swing_pads"
echo "out_pp = $&swing_out"
.endc
