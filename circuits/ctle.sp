* source-degenerated CTLE
.subckt ctle inp inn outp outn ibias vdd vss
.param aj=9.18e-16 pf=27n ps=34n

* bias and split tails
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ 20 uA reference at the tails' 2.5 uA a fin
Ntailp srcp ibias vss vss nmos_lvt l=20n nfin=400 asej={400*aj} adej={400*aj} psej={2*(400*pf+ps)} pdej={2*(400*pf+ps)} $ 1 mA, saturated at 0.18 V so that it follows the reference and does not shunt Rdegen
Ntailn srcn ibias vss vss nmos_lvt l=20n nfin=400 asej={400*aj} adej={400*aj} psej={2*(400*pf+ps)} pdej={2*(400*pf+ps)} $ 1 mA, saturated at 0.18 V so that it follows the reference and does not shunt Rdegen

* input pair
Ninp outn inp srcp vss nmos_lvt l=20n nfin=600 asej={600*aj} adej={600*aj} psej={2*(600*pf+ps)} pdej={2*(600*pf+ps)} $ 1.7 uA a fin keeps vgs low, leaving the tails 0.18 V at 0.48 V in
Ninn outp inn srcn vss nmos_lvt l=20n nfin=600 asej={600*aj} adej={600*aj} psej={2*(600*pf+ps)} pdej={2*(600*pf+ps)} $ 1.7 uA a fin keeps vgs low, leaving the tails 0.18 V at 0.48 V in

* loads
* The shared resistor sets the output common mode, so the differential loads
* can stay small and hold the gain at 6.25 GHz where it was.
Rshared vdd loadtop {35*rscale}
Rloadp loadtop outp {130*rscale}
Rloadn loadtop outn {130*rscale}

* degeneration, zero near 1.2 GHz
* Rdegen is about three times 2/gm, so the gain at DC stays close to the
* ratio 2*Rload/Rdegen at every corner and crossing.
Rdegen srcp srcn {275*rscale}
Cdegen srcp srcn {500f*cscale}

* wire load
Cw_loadtop loadtop vss {cwire}
Cw_srcp srcp vss {cwire}
Cw_srcn srcn vss {cwire}
.ends ctle
