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
Ninp outn inp srcp vss nmos_lvt l=20n nfin=300 asej={300*aj} adej={300*aj} psej={2*(300*pf+ps)} pdej={2*(300*pf+ps)} $ 3.3 uA a fin, so the sources sit low and the triode device has overdrive
Ninn outp inn srcn vss nmos_lvt l=20n nfin=300 asej={300*aj} adej={300*aj} psej={2*(300*pf+ps)} pdej={2*(300*pf+ps)} $ 3.3 uA a fin, so the sources sit low and the triode device has overdrive

* triode degeneration
* vga2 makes every step inside a group of eight codes and takes up vga1's spread over the
* corners, so vc2 stays between about 0.40 and 0.51 V at tt, ss and ff. A narrow device
* needs more overdrive for the same conductance, so it stays closer to linear at the bottom.
Ndegen srcp vc srcn vss nmos_lvt l=20n nfin=90 asej={90*aj} adej={90*aj} psej={2*(90*pf+ps)} pdej={2*(90*pf+ps)}

* linear floor
* The floor carries most of the degeneration at the bottom of each group at ff, where vc2
* sits lowest, so little of it is left to a device below threshold.
Rfloor srcp srcn {720*rscale}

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
