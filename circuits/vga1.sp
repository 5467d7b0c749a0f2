* first AGC amplifier stage
.subckt vga1 inp inn outp outn agc3 agc4 agc5 ibias vdd vss
.param aj=9.18e-16 pf=27n ps=34n

* bias mirror
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ 20 uA reference at 5 uA a fin
Ntailp tmidp ibias vss vss nmos_lvt l=20n nfin=504 asej={504*aj} adej={504*aj} psej={2*(504*pf+ps)} pdej={2*(504*pf+ps)} $ 1.19 mA with its stacked partner, twice the fins for the same current
Ntailcp srcp ibias tmidp vss nmos_lvt l=20n nfin=504 asej={504*aj} adej={504*aj} psej={2*(504*pf+ps)} pdej={2*(504*pf+ps)} $ stacked, so the tail's output conductance stays out of the floor
Ntailn tmidn ibias vss vss nmos_lvt l=20n nfin=504 asej={504*aj} adej={504*aj} psej={2*(504*pf+ps)} pdej={2*(504*pf+ps)} $ 1.19 mA with its stacked partner, twice the fins for the same current
Ntailcn srcn ibias tmidn vss nmos_lvt l=20n nfin=504 asej={504*aj} adej={504*aj} psej={2*(504*pf+ps)} pdej={2*(504*pf+ps)} $ stacked, so the tail's output conductance stays out of the floor

* input pair
* The pair runs at 0.8 uA a fin, so the sources sit near 0.25 V and the tails stay saturated
* at the low peak of 560 mVppd at the pads. At 720 fins they fell to 0.10 V and added 1.2 dB.
Ninp outn inp srcp vss nmos_lvt l=20n nfin=1440 asej={1440*aj} adej={1440*aj} psej={2*(1440*pf+ps)} pdej={2*(1440*pf+ps)}
Ninn outp inn srcn vss nmos_lvt l=20n nfin=1440 asej={1440*aj} adej={1440*aj} psej={2*(1440*pf+ps)} pdej={2*(1440*pf+ps)}

* resistor degeneration
* Each group of eight codes adds one leg, 2.67 dB a group, and vga2's servo makes the steps
* inside a group. A large signal meets only resistors and fully-on switches here. Each switch
* sits at the middle of its leg, at the sources' common mode, with about a tenth of the
* leg's resistance.
Rfloor srcp srcn {2103*rscale}
Rlega1 srcp lega1 {1813.5*rscale}
Nleg1 lega1 step1 legb1 vss nmos_lvt l=20n nfin=36 asej={36*aj} adej={36*aj} psej={2*(36*pf+ps)} pdej={2*(36*pf+ps)}
Rlegb1 legb1 srcn {1813.5*rscale}
Rlega2 srcp lega2 {1279.5*rscale}
Nleg2 lega2 step2 legb2 vss nmos_lvt l=20n nfin=36 asej={36*aj} adej={36*aj} psej={2*(36*pf+ps)} pdej={2*(36*pf+ps)}
Rlegb2 legb2 srcn {1279.5*rscale}
Rlega3 srcp lega3 {893.5*rscale}
Nleg3 lega3 step3 legb3 vss nmos_lvt l=20n nfin=36 asej={36*aj} adej={36*aj} psej={2*(36*pf+ps)} pdej={2*(36*pf+ps)}
Rlegb3 legb3 srcn {893.5*rscale}
Rlega4 srcp lega4 {609*rscale}
Nleg4 lega4 step4 legb4 vss nmos_lvt l=20n nfin=72 asej={72*aj} adej={72*aj} psej={2*(72*pf+ps)} pdej={2*(72*pf+ps)}
Rlegb4 legb4 srcn {609*rscale}
Rlega5 srcp lega5 {402*rscale}
Nleg5 lega5 step5 legb5 vss nmos_lvt l=20n nfin=108 asej={108*aj} adej={108*aj} psej={2*(108*pf+ps)} pdej={2*(108*pf+ps)}
Rlegb5 legb5 srcn {402*rscale}
Rlega6 srcp lega6 {252*rscale}
Nleg6 lega6 step6 legb6 vss nmos_lvt l=20n nfin=180 asej={180*aj} adej={180*aj} psej={2*(180*pf+ps)} pdej={2*(180*pf+ps)}
Rlegb6 legb6 srcn {252*rscale}
Rlega7 srcp lega7 {146.5*rscale}
Nleg7 lega7 step7 legb7 vss nmos_lvt l=20n nfin=288 asej={288*aj} adej={288*aj} psej={2*(288*pf+ps)} pdej={2*(288*pf+ps)}
Rlegb7 legb7 srcn {146.5*rscale}

* group thermometer, step k high from group k
* The 10 Mohm leaks hold stack nodes whose devices are all off, because the OSDI devices add
* no gmin.
* step 1, NOR3 of the group bits
Nstep1p0 step1m0 agc3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep1p1 step1m1 agc4 step1m0 vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep1p2 stepb1 agc5 step1m1 vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep1n3 stepb1 agc3 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep1n4 stepb1 agc4 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep1n5 stepb1 agc5 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Ndrive1p step1 stepb1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
Ndrive1n step1 stepb1 vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
* step 2, NOR2 of the group bits
Nstep2p0 step2m0 agc4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep2p1 stepb2 agc5 step2m0 vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep2n2 stepb2 agc4 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep2n3 stepb2 agc5 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Ndrive2p step2 stepb2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
Ndrive2n step2 stepb2 vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
* step 3, AOI21 of the group bits
Nstep3p0 step3m0 agc5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep3p1 stepb3 agc3 step3m0 vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep3p2 stepb3 agc4 step3m0 vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep3n3 stepb3 agc5 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep3n4 stepb3 agc3 step3m1 vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep3n5 step3m1 agc4 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Ndrive3p step3 stepb3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
Ndrive3n step3 stepb3 vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
* step 4, inverter of agc5
Nstep4p0 stepb4 agc5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep4n1 stepb4 agc5 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Ndrive4p step4 stepb4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
Ndrive4n step4 stepb4 vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
* step 5, OAI21 of the group bits
Nstep5p0 stepb5 agc5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep5p1 step5m0 agc3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep5p2 stepb5 agc4 step5m0 vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep5n3 stepb5 agc5 step5m1 vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep5n4 step5m1 agc3 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep5n5 step5m1 agc4 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Ndrive5p step5 stepb5 vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
Ndrive5n step5 stepb5 vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
* step 6, NAND2 of the group bits
Nstep6p0 stepb6 agc4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep6p1 stepb6 agc5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep6n2 stepb6 agc4 step6m0 vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep6n3 step6m0 agc5 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Ndrive6p step6 stepb6 vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
Ndrive6n step6 stepb6 vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
* step 7, NAND3 of the group bits
Nstep7p0 stepb7 agc3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep7p1 stepb7 agc4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep7p2 stepb7 agc5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep7n3 stepb7 agc3 step7m0 vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep7n4 step7m0 agc4 step7m1 vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Nstep7n5 step7m1 agc5 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)}
Ndrive7p step7 stepb7 vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
Ndrive7n step7 stepb7 vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ drives the leg switch
Rleakstep1m0 step1m0 vdd {10meg*rscale}
Rleakstep1m1 step1m1 vdd {10meg*rscale}
Rleakstep2m0 step2m0 vdd {10meg*rscale}
Rleakstep3m0 step3m0 vdd {10meg*rscale}
Rleakstep3m1 step3m1 vss {10meg*rscale}
Rleakstep5m0 step5m0 vdd {10meg*rscale}
Rleakstep5m1 step5m1 vss {10meg*rscale}
Rleakstep6m0 step6m0 vss {10meg*rscale}
Rleakstep7m0 step7m0 vss {10meg*rscale}
Rleakstep7m1 step7m1 vss {10meg*rscale}

* loads
Rloadp vdd outp {258*rscale}
Rloadn vdd outn {258*rscale}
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
Ninjp outp cmgate vdd vdd pmos_lvt l=20n nfin=180 asej={180*aj} adej={180*aj} psej={2*(180*pf+ps)} pdej={2*(180*pf+ps)} $ 0.42 mA at tt, 5 fins in the replica
Ninjn outn cmgate vdd vdd pmos_lvt l=20n nfin=180 asej={180*aj} adej={180*aj} psej={2*(180*pf+ps)} pdej={2*(180*pf+ps)} $ 0.42 mA at tt, 5 fins in the replica

Cw_srcp srcp vss {cwire}
Cw_srcn srcn vss {cwire}
Cw_tmidp tmidp vss {cwire}
Cw_tmidn tmidn vss {cwire}
Cw_cmin cmin vss {cwire}
Cw_cmout cmout vss {cwire}
Cw_cmsrc cmsrc vss {cwire}
Cw_cmdiode cmdiode vss {cwire}
Cw_cmgate cmgate vss {cwire}
Cw_lega1 lega1 vss {cwire}
Cw_legb1 legb1 vss {cwire}
Cw_lega2 lega2 vss {cwire}
Cw_legb2 legb2 vss {cwire}
Cw_lega3 lega3 vss {cwire}
Cw_legb3 legb3 vss {cwire}
Cw_lega4 lega4 vss {cwire}
Cw_legb4 legb4 vss {cwire}
Cw_lega5 lega5 vss {cwire}
Cw_legb5 legb5 vss {cwire}
Cw_lega6 lega6 vss {cwire}
Cw_legb6 legb6 vss {cwire}
Cw_lega7 lega7 vss {cwire}
Cw_legb7 legb7 vss {cwire}
Cw_step1 step1 vss {cwire}
Cw_step2 step2 vss {cwire}
Cw_step3 step3 vss {cwire}
Cw_step4 step4 vss {cwire}
Cw_step5 step5 vss {cwire}
Cw_step6 step6 vss {cwire}
Cw_step7 step7 vss {cwire}
Cw_stepb1 stepb1 vss {cwire}
Cw_stepb2 stepb2 vss {cwire}
Cw_stepb3 stepb3 vss {cwire}
Cw_stepb4 stepb4 vss {cwire}
Cw_stepb5 stepb5 vss {cwire}
Cw_stepb6 stepb6 vss {cwire}
Cw_stepb7 stepb7 vss {cwire}
Cw_step1m0 step1m0 vss {cwire}
Cw_step1m1 step1m1 vss {cwire}
Cw_step2m0 step2m0 vss {cwire}
Cw_step3m0 step3m0 vss {cwire}
Cw_step3m1 step3m1 vss {cwire}
Cw_step5m0 step5m0 vss {cwire}
Cw_step5m1 step5m1 vss {cwire}
Cw_step6m0 step6m0 vss {cwire}
Cw_step7m0 step7m0 vss {cwire}
Cw_step7m1 step7m1 vss {cwire}
.ends vga1
