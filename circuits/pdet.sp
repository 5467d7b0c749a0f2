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
Npsq sq sq vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ two fins keep gm low, so Csq stays small

* three mirror nodes in a loop
* The squarer current carries ripple locked to the PRBS7 period of 10.16 ns,
* about 1.2 dB of input level at 98 MHz and its harmonics. Npfb returns the
* third node's current to the first with a loop gain of one, which makes a
* complex pole pair with a Q near one, and the output node adds a fourth pole.
* The diode gm spreads the time constants by 2.4 times between ss and ff, so
* the settling at ss and the ripple at ff bound the capacitors together.
Csq sq vdd {0.8p*cscale} $ 4.7 ns with 5.9 kohm of diode at tt
Npsqm mid sq vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)} $ half the diode current onward
Nmid mid mid vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)} $ 10 uA in one fin, low gm
Cmid mid vss {0.44p*cscale} $ 4.8 ns with 10.8 kohm of diode at tt
Nmidm pm mid vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)} $ 1:1
Npm pm pm vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ two fins, so the output mirror runs at a lower density with more output resistance
Cpm pm vdd {0.53p*cscale} $ 4.5 ns with 8.6 kohm of diode at tt
Npfb sq pm vdd vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ loop gain of one, halves the squarer's share in Npsq

* output, 0.44 V at 200 mVppd
Npmm vdet pm vdd vdd pmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ four times Npm undoes the loop's halving and the 1:2 split
Nrest vdet weak vss vss nmos_lvt l=20n nfin=47 asej={47*aj} adej={47*aj} psej={2*(47*pf+ps)} pdej={2*(47*pf+ps)} $ takes most of the rest current, keeps the output pair saturated
Rout vdet vss {32k*rscale}
Cout vdet vss {0.28p*cscale} $ fourth pole near 3 ns, holds the comparator's kick to 12 mV at tt

* wire load
Cw_pweak pweak vss {cwire}
Cw_weak weak vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_sq sq vss {cwire}
Cw_mid mid vss {cwire}
Cw_pm pm vss {cwire}
.ends pdet
