* second AGC amplifier stage
.subckt vga2 inp inn outp outn vc ibias vdd vss
.param aj=9.18e-16 pf=27n ps=34n

* bias mirror
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ 20 uA reference at 5 uA a fin
Ntailp tmidp ibias vss vss nmos_lvt l=20n nfin=420 asej={420*aj} adej={420*aj} psej={2*(420*pf+ps)} pdej={2*(420*pf+ps)} $ 0.99 mA with its stacked partner, twice the fins for the same current
Ntailcp srcp ibias tmidp vss nmos_lvt l=20n nfin=420 asej={420*aj} adej={420*aj} psej={2*(420*pf+ps)} pdej={2*(420*pf+ps)} $ stacked, so the tail's output conductance stays out of the floor
Ntailn tmidn ibias vss vss nmos_lvt l=20n nfin=420 asej={420*aj} adej={420*aj} psej={2*(420*pf+ps)} pdej={2*(420*pf+ps)} $ 0.99 mA with its stacked partner, twice the fins for the same current
Ntailcn srcn ibias tmidn vss nmos_lvt l=20n nfin=420 asej={420*aj} adej={420*aj} psej={2*(420*pf+ps)} pdej={2*(420*pf+ps)} $ stacked, so the tail's output conductance stays out of the floor

* input pair
Ninp outn inp srcp vss nmos_lvt l=20n nfin=600 asej={600*aj} adej={600*aj} psej={2*(600*pf+ps)} pdej={2*(600*pf+ps)} $ 1.6 uA a fin, so the sources sit high enough for the stacked tails
Ninn outp inn srcn vss nmos_lvt l=20n nfin=600 asej={600*aj} adej={600*aj} psej={2*(600*pf+ps)} pdej={2*(600*pf+ps)} $ 1.6 uA a fin, so the sources sit high enough for the stacked tails

* triode degeneration
Ndegen srcp vc srcn vss nmos_lvt l=20n nfin=120 asej={120*aj} adej={120*aj} psej={2*(120*pf+ps)} pdej={2*(120*pf+ps)} $ narrow for overdrive at the low codes, still reaches code 63 at ss with low resistors

* linear floor
* The resistor and the tails set the lowest gain, about 0.4 dB below the stage's share of code 0
* where it sits highest (105 C and 0.735 V, or resistors 20% low), so the servo keeps control
* at every corner and crossing while a large signal at the lowest codes meets mostly linear
* elements.
Rfloor srcp srcn {1180*rscale}

* loads
Rloadp vdd outp {310*rscale}
Rloadn vdd outn {310*rscale}

* common-mode feedback
* The output common mode is servoed to the input common mode, so every stage of the
* chain sits at the pads' vcm and the source node matches the agc_dac replica.
Rsenip inp cmin {20k*rscale}
Rsenin inn cmin {20k*rscale}
Rsenop outp cmout {20k*rscale}
Rsenon outn cmout {20k*rscale}
Ncmtail cmsrc ibias vss vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ 20 uA, copy of the reference
Ncmo cmdiode cmout cmsrc vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ small fin count keeps cmsrc low
Ncmi cmgate cmin cmsrc vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ small fin count keeps cmsrc low
Nloadcmd cmdiode cmdiode vdd vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ 10 uA, unit of the injection mirror
Nloadcmm cmgate cmdiode vdd vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ mirror load, sets the loop gain
Ninjp outp cmgate vdd vdd pmos_lvt l=20n nfin=150 asej={150*aj} adej={150*aj} psej={2*(150*pf+ps)} pdej={2*(150*pf+ps)} $ 0.35 mA at tt, 5 fins in the replica
Ninjn outn cmgate vdd vdd pmos_lvt l=20n nfin=150 asej={150*aj} adej={150*aj} psej={2*(150*pf+ps)} pdej={2*(150*pf+ps)} $ 0.35 mA at tt, 5 fins in the replica

Cw_srcp srcp vss {cwire}
Cw_srcn srcn vss {cwire}
Cw_tmidp tmidp vss {cwire}
Cw_tmidn tmidn vss {cwire}
Cw_cmin cmin vss {cwire}
Cw_cmout cmout vss {cwire}
Cw_cmsrc cmsrc vss {cwire}
Cw_cmdiode cmdiode vss {cwire}
Cw_cmgate cmgate vss {cwire}
.ends vga2
