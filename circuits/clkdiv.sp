* Clock dividers by two and four
.subckt clkdiv ck0 ck180 ck3g ck3gb ck1g5 vdd vss
.param ja=9.18e-16 jp=27n jl=34n

* first toggle, master transparent while ck0 is low
Nam_tn ck3g ck180 am vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ feedback gate, light clock load
Nam_tp ck3g ck0 am vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ passes the high level
Nam_in amb am vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ master inverter
Nam_ip amb am vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ master inverter
Nam_kn1 akn amb vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper
Nam_kn2 am ck0 akn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while ck0 is high
Nam_kp1 akp amb vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper
Nam_kp2 am ck180 akp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while ck0 is high

* first toggle, slave transparent while ck0 is high
Nas_tn amb ck0 as vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ slave gate
Nas_tp amb ck180 as vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the high level
Nas_in asb as vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ keeper loop only
Nas_ip asb as vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ keeper loop only
Nas_kn1 askn asb vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper
Nas_kn2 as ck180 askn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while ck0 is low
Nas_kp1 askp asb vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper
Nas_kp2 as ck0 askp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while ck0 is low

* divided-by-two outputs
* ck3gb comes straight off the slave node, so the second toggle, and with it
* ck1g5, switches two gate delays earlier. ck1g5 then lands about 30 ps after
* ck0 at tt, well away from the retimed error's changes after ck180.
Ngb_n ck3gb as vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={2*(4*jp+jl)} pdej={2*(4*jp+jl)} $ drives the second toggle and ck3g
Ngb_p ck3gb as vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={2*(4*jp+jl)} pdej={2*(4*jp+jl)} $ matched rise and fall
Ng_n ck3g ck3gb vss vss nmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={2*(6*jp+jl)} pdej={2*(6*jp+jl)} $ drives two demux, the toggles and feedback
Ng_p ck3g ck3gb vdd vdd pmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={2*(6*jp+jl)} pdej={2*(6*jp+jl)} $ matched rise and fall

* second toggle, master transparent while ck3gb is low
Nbm_tn bf ck3g bm vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ feedback gate
Nbm_tp bf ck3gb bm vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ passes the high level
Nbm_in bmb bm vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ master inverter
Nbm_ip bmb bm vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ master inverter
Nbm_kn1 bkn bmb vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper
Nbm_kn2 bm ck3gb bkn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while ck3gb is high
Nbm_kp1 bkp bmb vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper
Nbm_kp2 bm ck3g bkp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while ck3gb is high

* second toggle, slave transparent while ck3gb is high
Nbs_tn bmb ck3gb bs vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ slave gate
Nbs_tp bmb ck3g bs vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the high level
Nbs_in bsb bs vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ keeper and feedback only
Nbs_ip bsb bs vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ keeper and feedback only
Nbs_kn1 bskn bsb vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper
Nbs_kn2 bs ck3g bskn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while ck3gb is low
Nbs_kp1 bskp bsb vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper
Nbs_kp2 bs ck3gb bskp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while ck3gb is low
Nbf_n bf bsb vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ feeds the inverted state back
Nbf_p bf bsb vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ feeds the inverted state back

* divided-by-four output
Nq_n ck1g5 bs vss vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ one stage from the slave, drives about 7 fF
Nq_p ck1g5 bs vdd vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ matched rise and fall

* operating-point bleeds
* These give each toggle's slave a defined DC state. Without them the bench's
* operating point finds no solution once the demux loads are attached.
Rbleed_a as vss {1e6*rscale}
Rbleed_b bs vss {1e6*rscale}

* wire loads
Cw_am am vss {cwire}
Cw_amb amb vss {cwire}
Cw_akn akn vss {cwire}
Cw_akp akp vss {cwire}
Cw_as as vss {cwire}
Cw_asb asb vss {cwire}
Cw_askn askn vss {cwire}
Cw_askp askp vss {cwire}
Cw_bf bf vss {cwire}
Cw_bm bm vss {cwire}
Cw_bmb bmb vss {cwire}
Cw_bkn bkn vss {cwire}
Cw_bkp bkp vss {cwire}
Cw_bs bs vss {cwire}
Cw_bsb bsb vss {cwire}
Cw_bskn bskn vss {cwire}
Cw_bskp bskp vss {cwire}
.ends clkdiv
