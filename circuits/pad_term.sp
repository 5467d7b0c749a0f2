* pad termination with ESD clamps
.subckt pad_term padp padn vcm vdd vss
.param aj=9.18e-16 pf=27n ps=34n

* termination
Rtp padp vcm {50*rscale}
Rtn padn vcm {50*rscale}

* ESD clamps, off in operation
Nesdnp padp vss vss vss nmos_lvt l=20n nfin=384 asej={384*aj} adej={384*aj} psej={2*(384*pf+ps)} pdej={2*(384*pf+ps)} $ about 10 um of fin width to discharge
Nesdnn padn vss vss vss nmos_lvt l=20n nfin=384 asej={384*aj} adej={384*aj} psej={2*(384*pf+ps)} pdej={2*(384*pf+ps)} $ about 10 um of fin width to discharge
Nesdpp padp vdd vdd vdd pmos_lvt l=20n nfin=384 asej={384*aj} adej={384*aj} psej={2*(384*pf+ps)} pdej={2*(384*pf+ps)} $ same size as the NMOS clamp
Nesdpn padn vdd vdd vdd pmos_lvt l=20n nfin=384 asej={384*aj} adej={384*aj} psej={2*(384*pf+ps)} pdej={2*(384*pf+ps)} $ same size as the NMOS clamp

* pad, sized so that the clamps bring each side to 150 fF at tt
Cpadp padp vss {122.1f*cscale}
Cpadn padn vss {122.1f*cscale}
.ends pad_term
