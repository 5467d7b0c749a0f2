* offset trim DAC
.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim5 outp outn ibias vdd vss
.param aj=9.18e-16 pf=27n ps=34n

* The cells mirror the summer's own diode on ibias, so the step follows the
* summer's tap over corners and the lane needs no bias port of its own.
* Each weight is a stack of four devices in series, 20 fins a unit, with
* about 9% current mismatch from 25 mV/sqrt(nfin). The saturated top devices
* carry most of that mismatch, so the wide ones sit on top and the narrower
* bottom two set the unit current.
* The unit is sized at ff (0.735 V, -40 C, resistors 20% low), where the step
* at the summer input is smallest: 0.39 mV there, so that 31 steps cover 4.6
* sigma of the untrimmed offset. Full code then draws 0.16 to 0.17 mA.

* weight 1
Ncell0_0 cell0 ibias cell0_1 vss nmos_lvt l=20n nfin=7 asej={7*aj} adej={7*aj} psej={2*(7*pf+ps)} pdej={2*(7*pf+ps)} $ wide top device for matching
Ncell0_1 cell0_1 ibias cell0_2 vss nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={2*(6*pf+ps)} pdej={2*(6*pf+ps)} $ wide device for matching
Ncell0_2 cell0_2 ibias cell0_3 vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ narrower device sets the unit
Ncell0_3 cell0_3 ibias vss vss nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={2*(3*pf+ps)} pdej={2*(3*pf+ps)} $ narrower device sets the unit
Nsw0 trimsum trim0 cell0 vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)} $ a fin a unit, as the summer's tap switches

* weight 2
Ncell1_0 cell1 ibias cell1_1 vss nmos_lvt l=20n nfin=14 asej={14*aj} adej={14*aj} psej={2*(14*pf+ps)} pdej={2*(14*pf+ps)} $ 2 times the unit's device
Ncell1_1 cell1_1 ibias cell1_2 vss nmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={2*(12*pf+ps)} pdej={2*(12*pf+ps)} $ 2 times the unit's device
Ncell1_2 cell1_2 ibias cell1_3 vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ 2 times the unit's device
Ncell1_3 cell1_3 ibias vss vss nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={2*(6*pf+ps)} pdej={2*(6*pf+ps)} $ 2 times the unit's device
Nsw1 trimsum trim1 cell1 vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ a fin a unit, as the summer's tap switches

* weight 4
Ncell2_0 cell2 ibias cell2_1 vss nmos_lvt l=20n nfin=28 asej={28*aj} adej={28*aj} psej={2*(28*pf+ps)} pdej={2*(28*pf+ps)} $ 4 times the unit's device
Ncell2_1 cell2_1 ibias cell2_2 vss nmos_lvt l=20n nfin=24 asej={24*aj} adej={24*aj} psej={2*(24*pf+ps)} pdej={2*(24*pf+ps)} $ 4 times the unit's device
Ncell2_2 cell2_2 ibias cell2_3 vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ 4 times the unit's device
Ncell2_3 cell2_3 ibias vss vss nmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={2*(12*pf+ps)} pdej={2*(12*pf+ps)} $ 4 times the unit's device
Nsw2 trimsum trim2 cell2 vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ a fin a unit, as the summer's tap switches

* weight 8
Ncell3_0 cell3 ibias cell3_1 vss nmos_lvt l=20n nfin=56 asej={56*aj} adej={56*aj} psej={2*(56*pf+ps)} pdej={2*(56*pf+ps)} $ 8 times the unit's device
Ncell3_1 cell3_1 ibias cell3_2 vss nmos_lvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={2*(48*pf+ps)} pdej={2*(48*pf+ps)} $ 8 times the unit's device
Ncell3_2 cell3_2 ibias cell3_3 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={2*(32*pf+ps)} pdej={2*(32*pf+ps)} $ 8 times the unit's device
Ncell3_3 cell3_3 ibias vss vss nmos_lvt l=20n nfin=24 asej={24*aj} adej={24*aj} psej={2*(24*pf+ps)} pdej={2*(24*pf+ps)} $ 8 times the unit's device
Nsw3 trimsum trim3 cell3 vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ a fin a unit, as the summer's tap switches

* weight 16
Ncell4_0 cell4 ibias cell4_1 vss nmos_lvt l=20n nfin=112 asej={112*aj} adej={112*aj} psej={2*(112*pf+ps)} pdej={2*(112*pf+ps)} $ 16 times the unit's device
Ncell4_1 cell4_1 ibias cell4_2 vss nmos_lvt l=20n nfin=96 asej={96*aj} adej={96*aj} psej={2*(96*pf+ps)} pdej={2*(96*pf+ps)} $ 16 times the unit's device
Ncell4_2 cell4_2 ibias cell4_3 vss nmos_lvt l=20n nfin=64 asej={64*aj} adej={64*aj} psej={2*(64*pf+ps)} pdej={2*(64*pf+ps)} $ 16 times the unit's device
Ncell4_3 cell4_3 ibias vss vss nmos_lvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={2*(48*pf+ps)} pdej={2*(48*pf+ps)} $ 16 times the unit's device
Nsw4 trimsum trim4 cell4 vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ a fin a unit, as the summer's tap switches

* sign, trim5 low draws from outn and raises outp - outn
Ninvp trimsignb trim5 vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ static inverter, minimum size
Ninvn trimsignb trim5 vss vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)} $ static inverter, minimum size
Nsignn outn trimsignb trimsum vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ keeps the stacks in saturation at full code at ss
Nsignp outp trim5 trimsum vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ keeps the stacks in saturation at full code at ss

* wire load
Cw_trimsum trimsum vss {cwire}
Cw_trimsignb trimsignb vss {cwire}
Cw_cell0 cell0 vss {cwire}
Cw_cell0_1 cell0_1 vss {cwire}
Cw_cell0_2 cell0_2 vss {cwire}
Cw_cell0_3 cell0_3 vss {cwire}
Cw_cell1 cell1 vss {cwire}
Cw_cell1_1 cell1_1 vss {cwire}
Cw_cell1_2 cell1_2 vss {cwire}
Cw_cell1_3 cell1_3 vss {cwire}
Cw_cell2 cell2 vss {cwire}
Cw_cell2_1 cell2_1 vss {cwire}
Cw_cell2_2 cell2_2 vss {cwire}
Cw_cell2_3 cell2_3 vss {cwire}
Cw_cell3 cell3 vss {cwire}
Cw_cell3_1 cell3_1 vss {cwire}
Cw_cell3_2 cell3_2 vss {cwire}
Cw_cell3_3 cell3_3 vss {cwire}
Cw_cell4 cell4 vss {cwire}
Cw_cell4_1 cell4_1 vss {cwire}
Cw_cell4_2 cell4_2 vss {cwire}
Cw_cell4_3 cell4_3 vss {cwire}
.ends trim_dac
