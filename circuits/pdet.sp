* squaring power detector
.subckt pdet inp inn vdet ibias vdd vss
.param aj=9.18e-16 pf=27n ps=34n

* weak-inversion gate bias
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ 20 uA reference at 5 uA a fin
Nbiasm pweak ibias vss vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ 20 uA copy
Npweak pweak pweak vdd vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ turns the copy around
Npweakm weak pweak vdd vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ 20 uA into the weak diode
Nweak weak weak vss vss nmos_lvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={2*(40*pf+ps)} pdej={2*(40*pf+ps)} $ 0.5 uA a fin, weak inversion

* AC-coupled input, so the squarers ignore the input common mode
Ccp inp gp {100f*cscale}
Ccn inn gn {100f*cscale}
Rgp weak gp {100k*rscale}
Rgn weak gn {100k*rscale}

* squarer
Nsqp sq gp vss vss nmos_lvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={2*(40*pf+ps)} pdej={2*(40*pf+ps)} $ copies the weak diode, exponential law
Nsqn sq gn vss vss nmos_lvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={2*(40*pf+ps)} pdej={2*(40*pf+ps)} $ copies the weak diode, exponential law
Npsq sq sq vdd vdd pmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ diode, squarer drains near 0.25 V
Npsqm vdet sq vdd vdd pmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ 40 uA at rest into the filter
Nrest vdet weak vss vss nmos_lvt l=20n nfin=53 asej={53*aj} adej={53*aj} psej={2*(53*pf+ps)} pdej={2*(53*pf+ps)} $ takes two thirds of the rest current, triples the slope

* 10 ns filter, 0.35 V at rest
Rout vdet vss {26k*rscale}
Cout vdet vss {385f*cscale}

* wire load
Cw_pweak pweak vss {cwire}
Cw_weak weak vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_sq sq vss {cwire}
.ends pdet
