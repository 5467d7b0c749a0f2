* source-degenerated CTLE
.subckt ctle inp inn outp outn ibias vdd vss
.param aj=9.18e-16 pf=27n ps=34n

* bias and split tails
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ 20 uA reference at 5 uA a fin
Ntailp srcp ibias vss vss nmos_lvt l=20n nfin=216 asej={216*aj} adej={216*aj} psej={2*(216*pf+ps)} pdej={2*(216*pf+ps)} $ 1 mA, the reference times 54 for channel-length loss
Ntailn srcn ibias vss vss nmos_lvt l=20n nfin=216 asej={216*aj} adej={216*aj} psej={2*(216*pf+ps)} pdej={2*(216*pf+ps)} $ 1 mA, the reference times 54 for channel-length loss

* input pair
Ninp outn inp srcp vss nmos_lvt l=20n nfin=200 asej={200*aj} adej={200*aj} psej={2*(200*pf+ps)} pdej={2*(200*pf+ps)} $ 5 uA a fin leaves tail headroom at 0.5 V in
Ninn outp inn srcn vss nmos_lvt l=20n nfin=200 asej={200*aj} adej={200*aj} psej={2*(200*pf+ps)} pdej={2*(200*pf+ps)} $ 5 uA a fin leaves tail headroom at 0.5 V in

* loads
Rloadp vdd outp {200*rscale}
Rloadn vdd outn {200*rscale}

* degeneration, zero near 1.1 GHz
Rdegen srcp srcn {500*rscale}
Cdegen srcp srcn {280f*cscale}

* wire load
Cw_srcp srcp vss {cwire}
Cw_srcn srcn vss {cwire}
.ends ctle
