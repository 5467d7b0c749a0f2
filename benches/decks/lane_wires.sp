* wire load on the lane top's analog nets
cw_v1p v1p 0 {cwire}
cw_v1n v1n 0 {cwire}
cw_v2p v2p 0 {cwire}
cw_v2n v2n 0 {cwire}
cw_vc1 vc1 0 {cwire}
cw_vc2 vc2 0 {cwire}
cw_vdet vdet 0 {cwire}
cw_eqp eqp 0 {cwire}
cw_eqn eqn 0 {cwire}
cw_sumep sumep 0 {cwire}
cw_sumen sumen 0 {cwire}
cw_sumop sumop 0 {cwire}
cw_sumon sumon 0 {cwire}
cw_refp refp 0 {cwire}
cw_refn refn 0 {cwire}
