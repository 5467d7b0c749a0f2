* Rising-edge master-slave flip-flop
.subckt dff d clk q vdd vss
.param ja=9.18e-16 jp=27n jl=34n

* local inverted clock
Nckb_n ckb clk vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ drives four transmission gates
Nckb_p ckb clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ matched to the NMOS for a centred edge

* master, transparent while clk is low
Nm_tn d ckb m vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ input gate, light load on d
Nm_tp d clk m vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the high level
Nm_in mb m vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ drives the slave gate and keeper
Nm_ip mb m vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ matched rise and fall
Nm_kn1 mkn mb vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper, the input gate wins
Nm_kn2 m clk mkn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is high
Nm_kp1 mkp mb vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Nm_kp2 m ckb mkp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is high

* slave, transparent while clk is high
Ns_tn mb clk s vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the master state
Ns_tp mb ckb s vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ passes the high level
No_n q s vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ output drives about 5 fF
No_p q s vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ matched rise and fall
Ns_kn1 skn q vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Ns_kn2 s ckb skn vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is low
Ns_kp1 skp q vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ weak keeper
Ns_kp2 s clk skp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ keeper on while clk is low

* wire loads
Cw_ckb ckb vss {cwire}
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_mkn mkn vss {cwire}
Cw_mkp mkp vss {cwire}
Cw_s s vss {cwire}
Cw_skn skn vss {cwire}
Cw_skp skp vss {cwire}
.ends dff
