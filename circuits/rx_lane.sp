* sunward-rx lane top

.subckt rx_lane rxp rxn vcm ckp ckn ckdet vref ib0 ib1 ib2 ib3 ib4 ib5 ib6
+ agc0 agc1 agc2 agc3 agc4 agc5 tap0 tap1 tap2 tap3 tap4 tap5
+ elev0 elev1 elev2 elev3 elev4 trime0 trime1 trime2 trime3 trime4 trime5
+ trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 atten d0 d1 d2 d3 d4 d5 d6 d7 ck1g5 err agcdec vdd vss

* pads and gain control
xpad rxp rxn vcm atten gp gn vdd vss pad_term
xvga1 gp gn v1p v1n vc1 ib0 vdd vss vga1
xvga2 v1p v1n v2p v2n vc2 ib1 vdd vss vga2
xdac agc0 agc1 agc2 agc3 agc4 agc5 vcm ib2 vc1 vc2 vdd vss agc_dac
xdet v2p v2n vdet ib6 vdd vss pdet
xcmp vdet vref ckdet agcdec agcdecb vdd vss slicer

* equaliser and half-rate summers
xctle v2p v2n eqp eqn ib3 vdd vss ctle
xsume eqp eqn do dob tap0 tap1 tap2 tap3 tap4 tap5 sumep sumen ib4 vdd vss summer
xsumo eqp eqn de deb tap0 tap1 tap2 tap3 tap4 tap5 sumop sumon ib5 vdd vss summer

* offset trims on the summers' own bias nets
xtrime trime0 trime1 trime2 trime3 trime4 trime5 sumep sumen ib4 vdd vss trim_dac
xtrimo trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 sumop sumon ib5 vdd vss trim_dac

* clocks
xclk ckp ckn ck0 ck180 vdd vss clkbuf
xdiv ck0 ck180 ck3g ck3gb ck1g5 vdd vss clkdiv

* decisions and error sample
xse sumep sumen ck0 de deb vdd vss slicer
xso sumop sumon ck180 do dob vdd vss slicer
xlevel elev0 elev1 elev2 elev3 elev4 refp refn vdd vss level_dac
xserr sumep sumen refp refn ck0 ee eeb vdd vss error_slicer

* even and error decisions retimed on ck180
xre de ck180 der vdd vss dff
xrerr ee ck180 eer vdd vss dff
xerr eer ck1g5 err vdd vss dff

* first demux stage
xm1e der ck3g e0 e1 vdd vss demux12
xm1o do ck3g o0 o1 vdd vss demux12

* second demux stage, d0 the earliest bit of a byte
xm2e1 e1 ck1g5 d4 d0 vdd vss demux12
xm2o1 o1 ck1g5 d5 d1 vdd vss demux12
xm2e0 e0 ck1g5 d6 d2 vdd vss demux12
xm2o0 o0 ck1g5 d7 d3 vdd vss demux12

* wire load on every local net
Cw_v1p v1p vss {cwire}
Cw_v1n v1n vss {cwire}
Cw_v2p v2p vss {cwire}
Cw_v2n v2n vss {cwire}
Cw_vc1 vc1 vss {cwire}
Cw_vc2 vc2 vss {cwire}
Cw_vdet vdet vss {cwire}
Cw_agcdecb agcdecb vss {cwire}
Cw_eqp eqp vss {cwire}
Cw_eqn eqn vss {cwire}
Cw_sumep sumep vss {cwire}
Cw_sumen sumen vss {cwire}
Cw_sumop sumop vss {cwire}
Cw_sumon sumon vss {cwire}
Cw_ck0 ck0 vss {cwire}
Cw_ck180 ck180 vss {cwire}
Cw_ck3g ck3g vss {cwire}
Cw_ck3gb ck3gb vss {cwire}
Cw_de de vss {cwire}
Cw_deb deb vss {cwire}
Cw_do do vss {cwire}
Cw_dob dob vss {cwire}
Cw_refp refp vss {cwire}
Cw_refn refn vss {cwire}
Cw_ee ee vss {cwire}
Cw_eeb eeb vss {cwire}
Cw_der der vss {cwire}
Cw_eer eer vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_o0 o0 vss {cwire}
Cw_o1 o1 vss {cwire}
.ends rx_lane
