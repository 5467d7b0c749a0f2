* One-to-two demux with retiming
.subckt demux12 d clk q0 q1 vdd vss
.param ja=9.18e-16 jp=27n jl=34n

* local inverted clock
Nckb_n ckb clk vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ fast edge ahead of the hold race
Nckb_p ckb clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ drives eight gates

* early bit, latched while clk is high
Nh_tn d clk h vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ input gate
Nh_tp d ckb h vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the high level
Nh_in hb h vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ latch inverter
Nh_ip hb h vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ latch inverter
Nh_kn1 hkn hb vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Nh_kn2 h ckb hkn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is low
Nh_kp1 hkp hb vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Nh_kp2 h clk hkp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is low
Nh_bn hd hb vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ restores polarity for the retiming flop
Nh_bp hd hb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ restores polarity

* late bit, master transparent while clk is low
Na_tn d ckb am vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ input gate
Na_tp d clk am vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the high level
Na_in amb am vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ master inverter
Na_ip amb am vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ master inverter
Na_kn1 akn amb vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Na_kn2 am clk akn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is high
Na_kp1 akp amb vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Na_kp2 am ckb akp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is high

* late bit, slave transparent while clk is high
Nas_tn amb clk as vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ slave gate
Nas_tp amb ckb as vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the high level
Nq0_n q0 as vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ output drives the next demux
Nq0_p q0 as vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ matched rise and fall
Nas_kn1 askn q0 vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Nas_kn2 as ckb askn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is low
Nas_kp1 askp q0 vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Nas_kp2 as clk askp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is low

* early bit retimed, master transparent while clk is low
Nb_tn hd ckb bm vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ input gate
Nb_tp hd clk bm vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the high level
Nb_in bmb bm vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ master inverter
Nb_ip bmb bm vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ master inverter
Nb_kn1 bkn bmb vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Nb_kn2 bm clk bkn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is high
Nb_kp1 bkp bmb vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Nb_kp2 bm ckb bkp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is high

* early bit retimed, slave transparent while clk is high
Nbs_tn bmb clk bs vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ slave gate
Nbs_tp bmb ckb bs vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the high level
Nq1_n q1 bs vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ output drives the next demux
Nq1_p q1 bs vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ matched rise and fall
Nbs_kn1 bskn q1 vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Nbs_kn2 bs ckb bskn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is low
Nbs_kp1 bskp q1 vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Nbs_kp2 bs clk bskp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is low

* wire loads
Cw_ckb ckb vss {cwire}
Cw_h h vss {cwire}
Cw_hb hb vss {cwire}
Cw_hkn hkn vss {cwire}
Cw_hkp hkp vss {cwire}
Cw_hd hd vss {cwire}
Cw_am am vss {cwire}
Cw_amb amb vss {cwire}
Cw_akn akn vss {cwire}
Cw_akp akp vss {cwire}
Cw_as as vss {cwire}
Cw_askn askn vss {cwire}
Cw_askp askp vss {cwire}
Cw_bm bm vss {cwire}
Cw_bmb bmb vss {cwire}
Cw_bkn bkn vss {cwire}
Cw_bkp bkp vss {cwire}
Cw_bs bs vss {cwire}
Cw_bskn bskn vss {cwire}
Cw_bskp bskp vss {cwire}
.ends demux12
