* half-rate summer with one DFE tap
.subckt summer inp inn fbp fbn tap0 tap1 tap2 tap3 tap4 tap5 outp outn ibias vdd vss
.param aj=9.18e-16 pf=27n ps=34n

* bias and main pair tails
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ 20 uA reference at 5 uA a fin
Ntailp srcp ibias vss vss nmos_lvt l=20n nfin=112 asej={112*aj} adej={112*aj} psej={2*(112*pf+ps)} pdej={2*(112*pf+ps)} $ about 0.53 mA a side
Ntailn srcn ibias vss vss nmos_lvt l=20n nfin=112 asej={112*aj} adej={112*aj} psej={2*(112*pf+ps)} pdej={2*(112*pf+ps)} $ about 0.53 mA a side

* main pair
Ninp outn inp srcp vss nmos_lvt l=20n nfin=256 asej={256*aj} adej={256*aj} psej={2*(256*pf+ps)} pdej={2*(256*pf+ps)} $ 256 fins hold the offset near 2.2 mV sigma
Ninn outp inn srcn vss nmos_lvt l=20n nfin=256 asej={256*aj} adej={256*aj} psej={2*(256*pf+ps)} pdej={2*(256*pf+ps)} $ 256 fins hold the offset near 2.2 mV sigma
Rdegen srcp srcn {15*rscale}

* The shared resistor lowers the output common mode without adding to the
* differential load, so the output pole stays put.
Rshared vdd loadtop {35*rscale}
Rloadp loadtop outp {225*rscale}
Rloadn loadtop outn {225*rscale}

* tap magnitude cells
Ncell0 cell0 ibias vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ one LSB, about 2 mV at the output
Ncell1 cell1 ibias vss vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ binary weight 2
Ncell2 cell2 ibias vss vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ binary weight 4
Ncell3 cell3 ibias vss vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ binary weight 8
Ncell4 cell4 ibias vss vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={2*(32*pf+ps)} pdej={2*(32*pf+ps)} $ binary weight 16
Nsw0 tapsum tap0 cell0 vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ same density as its cell
Nsw1 tapsum tap1 cell1 vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ same density as its cell
Nsw2 tapsum tap2 cell2 vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ same density as its cell
Nsw3 tapsum tap3 cell3 vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ same density as its cell
Nsw4 tapsum tap4 cell4 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={2*(32*pf+ps)} pdej={2*(32*pf+ps)} $ same density as its cell

* tap sign
Ninvp tapsignb tap5 vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ static inverter, minimum size
Ninvn tapsignb tap5 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)} $ static inverter, minimum size
Nsigna tapsrca tapsignb tapsum vss nmos_lvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={2*(48*pf+ps)} pdej={2*(48*pf+ps)} $ about 30 mV drop at full scale
Nsignb tapsrcb tap5 tapsum vss nmos_lvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={2*(48*pf+ps)} pdej={2*(48*pf+ps)} $ about 30 mV drop at full scale

* tap pairs, fbp high pulls outp down when tap5 is low
Ntapap outp fbp tapsrca vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ fully steers the 0.26 mA full scale
Ntapan outn fbn tapsrca vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ fully steers the 0.26 mA full scale
Ntapbp outn fbp tapsrcb vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ fully steers the 0.26 mA full scale
Ntapbn outp fbn tapsrcb vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ fully steers the 0.26 mA full scale

* wire load
Cw_loadtop loadtop vss {cwire}
Cw_srcp srcp vss {cwire}
Cw_srcn srcn vss {cwire}
Cw_cell0 cell0 vss {cwire}
Cw_cell1 cell1 vss {cwire}
Cw_cell2 cell2 vss {cwire}
Cw_cell3 cell3 vss {cwire}
Cw_cell4 cell4 vss {cwire}
Cw_tapsum tapsum vss {cwire}
Cw_tapsignb tapsignb vss {cwire}
Cw_tapsrca tapsrca vss {cwire}
Cw_tapsrcb tapsrcb vss {cwire}
.ends summer
