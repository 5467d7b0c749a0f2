* large-signal gain at 1 GHz against the small-signal gain at the same code
.option rshunt=1e10

.control
ac lin 1 1g 1g
let small = db(v(v2p) - v(v2n)) - db(v(padp) - v(padn))
echo "small_db = $&small"

* measure the second period, when the chain has settled
tran 5p 2n 0 5p
let pads = v(padp) - v(padn)
let out = v(v2p) - v(v2n)
meas tran swing_pads pp pads from=1n to=2n
meas tran swing_out pp out from=1n to=2n
echo "pad_pp = $&swing_pads"
echo "out_pp = $&swing_out"
.endc
