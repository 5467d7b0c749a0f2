* pad termination with ESD clamps and the input attenuator
* atten = 0 passes the pad to vga1's gates, atten = 1 the termination's tap.
* The legs carry no DC current, so pad, tap and vga1's gates all sit at vcm in
* both settings.
.subckt pad_term padp padn vcm atten inp inn vdd vss
.param aj=9.18e-16 pf=27n ps=34n
* tap ratio of the termination: the attenuated setting's gain is 20 log10(rtap/50)
* 22.7 ohm gives 6.86 dB, inside the window that 20 codes of the law span at
* every corner and crossing (6.55 to 6.81 dB), so that each setting change
* moves the gain between 0.05 and 0.31 dB in the direction of its decision
* (design note "Input attenuator").
.param rtap=22.7

* termination, split at the tap (50 ohm a side in both settings)
Rtp padp tapp {(50-rtap)*rscale}
Rtpv tapp vcm {rtap*rscale}
Rtn padn tapn {(50-rtap)*rscale}
Rtnv tapn vcm {rtap*rscale}

* the setting's complement for the tap's pass devices, made here because the lane top holds only leaves
Ninvn attenb atten vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ the setting changes at most once a word, so the smallest device drives two pass gates
Ninvp attenb atten vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ the same size

* pass devices, PMOS because an NMOS at vcm = 0.5 V has 0.2 V of overdrive
Ndirp inp atten padp vdd pmos_lvt l=20n nfin=96 asej={96*aj} adej={96*aj} psej={2*(96*pf+ps)} pdej={2*(96*pf+ps)} $ on with atten low; 96 fins put the path at 23.4 GHz into vga1's gates at tt, and 160 fins at 25.5 GHz brought the pad to 175 fF
Ndirn inn atten padn vdd pmos_lvt l=20n nfin=96 asej={96*aj} adej={96*aj} psej={2*(96*pf+ps)} pdej={2*(96*pf+ps)} $ on with atten low
Ntapp inp attenb tapp vdd pmos_lvt l=20n nfin=96 asej={96*aj} adej={96*aj} psej={2*(96*pf+ps)} pdej={2*(96*pf+ps)} $ on with atten high; the same size, so both settings see the same pole
Ntapn inn attenb tapn vdd pmos_lvt l=20n nfin=96 asej={96*aj} adej={96*aj} psej={2*(96*pf+ps)} pdej={2*(96*pf+ps)} $ on with atten high

* ESD clamps, off in operation
Nesdnp padp vss vss vss nmos_lvt l=20n nfin=384 asej={384*aj} adej={384*aj} psej={2*(384*pf+ps)} pdej={2*(384*pf+ps)} $ about 10 um of fin width to discharge
Nesdnn padn vss vss vss nmos_lvt l=20n nfin=384 asej={384*aj} adej={384*aj} psej={2*(384*pf+ps)} pdej={2*(384*pf+ps)} $ about 10 um of fin width to discharge
Nesdpp padp vdd vdd vdd pmos_lvt l=20n nfin=384 asej={384*aj} adej={384*aj} psej={2*(384*pf+ps)} pdej={2*(384*pf+ps)} $ same size as the NMOS clamp
Nesdpn padn vdd vdd vdd pmos_lvt l=20n nfin=384 asej={384*aj} adej={384*aj} psej={2*(384*pf+ps)} pdej={2*(384*pf+ps)} $ same size as the NMOS clamp

* pad, sized so that the clamps bring each side to 150 fF at tt; the pass devices and the tap add to it
Cpadp padp vss {122.1f*cscale}
Cpadn padn vss {122.1f*cscale}
.ends pad_term
