* level DAC output over its 32 codes

vsupply vdd 0 {vdd}
vc0 c0_src 0 0
vc1 c1_src 0 0
vc2 c2_src 0 0
vc3 c3_src 0 0
vc4 c4_src 0 0
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
xlevel c0 c1 c2 c3 c4 refp refn vdd 0 level_dac
cw_refp refp 0 {cwire}
cw_refn refn 0 {cwire}

.control
let code = 0
let high = {{vdd}}
while code < 32
  alter vc0 dc = high * (code % 2)
  alter vc1 dc = high * (floor(code / 2) % 2)
  alter vc2 dc = high * (floor(code / 4) % 2)
  alter vc3 dc = high * (floor(code / 8) % 2)
  alter vc4 dc = high * (floor(code / 16) % 2)
  op
  let level = (v(refp) - v(refn)) * 1e3
  let common = (v(refp) + v(refn)) / 2
  echo "level_c$&code = $&level"
  echo "level_cm_c$&code = $&common"
  destroy
  let code = code + 1
end
.endc
