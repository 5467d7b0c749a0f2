* StrongARM error slicer with level input
.subckt error_slicer inp inn refp refn clk q qb vdd vss
.param ja=9.18e-16 jp=27n jl=34n

* level inputs
* The main pair is kicked through the summer's 320 ohm load at each edge. The
* level pair sees the same source resistance, so the two sag alike and k stays
* near 1.
Rrp refp grp {320*rscale}
Rrn refn grn {320*rscale}

* StrongARM stage
* Each pair has its own tail, so a common-mode difference between the level
* and the main inputs steers less current from one pair to the other.
* Each pair is degenerated, with half a tail under each device and a resistor
* between the sources. Without it both pairs steer fully at a 200 mV level,
* and the two tails' currents, not the inputs, decide.
Ntm1 tm1 clk vss vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={2*(20*jp+jl)} pdej={2*(20*jp+jl)} $ half the main pair's tail
Ntm2 tm2 clk vss vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={2*(20*jp+jl)} pdej={2*(20*jp+jl)} $ half the main pair's tail
Rtm tm1 tm2 {400*rscale} $ linear to the top code, costs 1.2 ps at ss
Ntr1 tr1 clk vss vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={2*(20*jp+jl)} pdej={2*(20*jp+jl)} $ half the level pair's tail, equal for k near 1
Ntr2 tr2 clk vss vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={2*(20*jp+jl)} pdej={2*(20*jp+jl)} $ half the level pair's tail, equal for k near 1
Rtr tr1 tr2 {400*rscale} $ as the main pair, for k near 1
Ni1 x1 inp tm1 vss nmos_lvt l=20n nfin=192 asej={192*ja} adej={192*ja} psej={2*(192*jp+jl)} pdej={2*(192*jp+jl)} $ 192 fins for the offset budget
Ni2 x2 inn tm2 vss nmos_lvt l=20n nfin=192 asej={192*ja} adej={192*ja} psej={2*(192*jp+jl)} pdej={2*(192*jp+jl)} $ 192 fins for the offset budget
Nr1 x1 grn tr1 vss nmos_lvt l=20n nfin=192 asej={192*ja} adej={192*ja} psej={2*(192*jp+jl)} pdej={2*(192*jp+jl)} $ level pair, matches the main pair for k near 1
Nr2 x2 grp tr2 vss nmos_lvt l=20n nfin=192 asej={192*ja} adej={192*ja} psej={2*(192*jp+jl)} pdej={2*(192*jp+jl)} $ level pair, matches the main pair for k near 1
Nl1 om op x1 vss nmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={2*(24*jp+jl)} pdej={2*(24*jp+jl)} $ latch gain ahead of the x-node load
Nl2 op om x2 vss nmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={2*(24*jp+jl)} pdej={2*(24*jp+jl)} $ latch gain ahead of the x-node load
Npl1 om op vdd vdd pmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={2*(12*jp+jl)} pdej={2*(12*jp+jl)} $ restores the full level
Npl2 op om vdd vdd pmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={2*(12*jp+jl)} pdej={2*(12*jp+jl)} $ restores the full level
Npr1 om clk vdd vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ reset within the low half period
Npr2 op clk vdd vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ reset within the low half period
Npr3 x1 clk vdd vdd pmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={2*(24*jp+jl)} pdej={2*(24*jp+jl)} $ two pairs on the x node, full reset
Npr4 x2 clk vdd vdd pmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={2*(24*jp+jl)} pdej={2*(24*jp+jl)} $ two pairs on the x node, full reset

* set and reset buffers
* The latch's input capacitance depends on the held state, which gave the
* StrongARM a memory of over 2 mV. Inverters that reset with it hide that.
Nis_n sn om vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={2*(4*jp+jl)} pdej={2*(4*jp+jl)} $ light load on om
Nis_p sn om vdd vdd pmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={2*(6*jp+jl)} pdej={2*(6*jp+jl)} $ fast set edge into the latch
Nir_n rn op vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={2*(4*jp+jl)} pdej={2*(4*jp+jl)} $ light load on op
Nir_p rn op vdd vdd pmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={2*(6*jp+jl)} pdej={2*(6*jp+jl)} $ fast reset edge into the latch
Nisb_n snb sn vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ drives one pull-up gate
Nisb_p snb sn vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ drives one pull-up gate
Nirb_n rnb rn vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ drives one pull-up gate
Nirb_p rnb rn vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ drives one pull-up gate

* SR latch with driven pull-ups, holds the decision while the StrongARM resets
Nq_up q snb vdd vdd pmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={2*(12*jp+jl)} pdej={2*(12*jp+jl)} $ raises q on a set, about 4 fF load
Nq_dn q rn vss vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lowers q on a reset
Nqb_up qb rnb vdd vdd pmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={2*(12*jp+jl)} pdej={2*(12*jp+jl)} $ raises qb on a reset
Nqb_dn qb sn vss vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lowers qb on a set
Nkq_n q qb vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ keeper, weak against the drivers
Nkq_p q qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ keeper, weak against the drivers
Nkqb_n qb q vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ keeper, weak against the drivers
Nkqb_p qb q vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*(2*jp+jl)} pdej={2*(2*jp+jl)} $ keeper, weak against the drivers

* wire loads
Cw_grp grp vss {cwire}
Cw_grn grn vss {cwire}
Cw_tm1 tm1 vss {cwire}
Cw_tm2 tm2 vss {cwire}
Cw_tr1 tr1 vss {cwire}
Cw_tr2 tr2 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_om om vss {cwire}
Cw_op op vss {cwire}
Cw_sn sn vss {cwire}
Cw_rn rn vss {cwire}
Cw_snb snb vss {cwire}
Cw_rnb rnb vss {cwire}
.ends error_slicer
