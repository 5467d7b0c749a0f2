* gain at 100 MHz for every code
* Each code is a new operating point. The decoder does not converge by plain Newton
* iteration from zero, so the search goes straight to gmin stepping.
.option noopiter

.control
let code = 0
while code < 64
  let level = {{vdd}} * (code - 2 * floor(code / 2))
  alter vagc0 dc = $&level
  let level = {{vdd}} * (floor(code / 2) - 2 * floor(code / 4))
  alter vagc1 dc = $&level
  let level = {{vdd}} * (floor(code / 4) - 2 * floor(code / 8))
  alter vagc2 dc = $&level
  let level = {{vdd}} * (floor(code / 8) - 2 * floor(code / 16))
  alter vagc3 dc = $&level
  let level = {{vdd}} * (floor(code / 16) - 2 * floor(code / 32))
  alter vagc4 dc = $&level
  let level = {{vdd}} * floor(code / 32)
  alter vagc5 dc = $&level
  ac lin 1 100meg 100meg
  let gain = db(v(v2p) - v(v2n)) - db(v(padp) - v(padn))
  echo "gain_c$&code = $&gain"
  let code = code + 1
end
.endc
