* constant-gm bias generator
.subckt bias_cgm ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd vss
.param R=3.5k
* core nmos pair
Nm1 vbn vbn vss vss nmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ diode, unit device of the multiplier
Nm2 vbp vbn srcr vss nmos_lvt l=20n nfin=16 asej={16*9.18e-16} adej={16*9.18e-16} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ four times Nm1 sets gm*R
R1 srcr vss {R*rscale}
* pmos mirror
Np3 vbp vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ diode at 20 uA
Np4 vbn vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ same as Np3, feeds Nm1
* start-up
Rs1 vdd kick {200k*rscale}
Nm5 kick vbn vss vss nmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ pulls kick low once vbn is up
Nm6 vbp kick vbn vss nmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ small kick, off in normal operation
* outputs
Np10 ib0 vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 20 uA copy of Np4
Np11 ib1 vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 20 uA copy of Np4
Np12 ib2 vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 20 uA copy of Np4
Np13 ib3 vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 20 uA copy of Np4
Np14 ib4 vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 20 uA copy of Np4
Np15 ib5 vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 20 uA copy of Np4
Np16 ib6 vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 20 uA copy of Np4
Np17 ib7 vbp vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 20 uA copy of Np4
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_srcr srcr vss {cwire}
Cw_kick kick vss {cwire}
.ends bias_cgm
