* offset trim DAC
.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim5 outp outn ibias vdd vss
.param aj=9.18e-16 pf=27n ps=34n

* The cells mirror the summer's own diode on ibias, so the step follows the
* summer's tap over corners and the lane needs no bias port of its own.
* Each weight is a stack of eight devices in series. A one-fin unit would
* carry 35% current mismatch and put the 15 to 16 carry more than one step
* out. The 62-fin stack holds the unit near 5% and that carry near 0.3 step.
* The narrower top two devices trim the unit to about 4.5 uA at tt, so that
* full code stays under 0.15 mA at ss while one step is at least 0.38 mV
* at the summer input at ff.

* weight 1
Ncell0_0 cell0 ibias cell0_1 vss nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={2*(6*pf+ps)} pdej={2*(6*pf+ps)} $ narrower top device sets the unit
Ncell0_1 cell0_1 ibias cell0_2 vss nmos_lvt l=20n nfin=7 asej={7*aj} adej={7*aj} psej={2*(7*pf+ps)} pdej={2*(7*pf+ps)} $ narrower device sets the unit
Ncell0_2 cell0_2 ibias cell0_3 vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ unit stack device
Ncell0_3 cell0_3 ibias cell0_4 vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ unit stack device
Ncell0_4 cell0_4 ibias cell0_5 vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ unit stack device
Ncell0_5 cell0_5 ibias cell0_6 vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ unit stack device
Ncell0_6 cell0_6 ibias cell0_7 vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ unit stack device
Ncell0_7 cell0_7 ibias vss vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ unit stack device
Nsw0 trimsum trim0 cell0 vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={2*(1*pf+ps)} pdej={2*(1*pf+ps)} $ a fin a unit, as the summer's tap switches

* weight 2
Ncell1_0 cell1 ibias cell1_1 vss nmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={2*(12*pf+ps)} pdej={2*(12*pf+ps)} $ 2 times the unit's device
Ncell1_1 cell1_1 ibias cell1_2 vss nmos_lvt l=20n nfin=14 asej={14*aj} adej={14*aj} psej={2*(14*pf+ps)} pdej={2*(14*pf+ps)} $ 2 times the unit's device
Ncell1_2 cell1_2 ibias cell1_3 vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ 2 times the unit's device
Ncell1_3 cell1_3 ibias cell1_4 vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ 2 times the unit's device
Ncell1_4 cell1_4 ibias cell1_5 vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ 2 times the unit's device
Ncell1_5 cell1_5 ibias cell1_6 vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ 2 times the unit's device
Ncell1_6 cell1_6 ibias cell1_7 vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ 2 times the unit's device
Ncell1_7 cell1_7 ibias vss vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={2*(16*pf+ps)} pdej={2*(16*pf+ps)} $ 2 times the unit's device
Nsw1 trimsum trim1 cell1 vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*(2*pf+ps)} pdej={2*(2*pf+ps)} $ a fin a unit, as the summer's tap switches

* weight 4
Ncell2_0 cell2 ibias cell2_1 vss nmos_lvt l=20n nfin=24 asej={24*aj} adej={24*aj} psej={2*(24*pf+ps)} pdej={2*(24*pf+ps)} $ 4 times the unit's device
Ncell2_1 cell2_1 ibias cell2_2 vss nmos_lvt l=20n nfin=28 asej={28*aj} adej={28*aj} psej={2*(28*pf+ps)} pdej={2*(28*pf+ps)} $ 4 times the unit's device
Ncell2_2 cell2_2 ibias cell2_3 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={2*(32*pf+ps)} pdej={2*(32*pf+ps)} $ 4 times the unit's device
Ncell2_3 cell2_3 ibias cell2_4 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={2*(32*pf+ps)} pdej={2*(32*pf+ps)} $ 4 times the unit's device
Ncell2_4 cell2_4 ibias cell2_5 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={2*(32*pf+ps)} pdej={2*(32*pf+ps)} $ 4 times the unit's device
Ncell2_5 cell2_5 ibias cell2_6 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={2*(32*pf+ps)} pdej={2*(32*pf+ps)} $ 4 times the unit's device
Ncell2_6 cell2_6 ibias cell2_7 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={2*(32*pf+ps)} pdej={2*(32*pf+ps)} $ 4 times the unit's device
Ncell2_7 cell2_7 ibias vss vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={2*(32*pf+ps)} pdej={2*(32*pf+ps)} $ 4 times the unit's device
Nsw2 trimsum trim2 cell2 vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={2*(4*pf+ps)} pdej={2*(4*pf+ps)} $ a fin a unit, as the summer's tap switches

* weight 8
Ncell3_0 cell3 ibias cell3_1 vss nmos_lvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={2*(48*pf+ps)} pdej={2*(48*pf+ps)} $ 8 times the unit's device
Ncell3_1 cell3_1 ibias cell3_2 vss nmos_lvt l=20n nfin=56 asej={56*aj} adej={56*aj} psej={2*(56*pf+ps)} pdej={2*(56*pf+ps)} $ 8 times the unit's device
Ncell3_2 cell3_2 ibias cell3_3 vss nmos_lvt l=20n nfin=64 asej={64*aj} adej={64*aj} psej={2*(64*pf+ps)} pdej={2*(64*pf+ps)} $ 8 times the unit's device
Ncell3_3 cell3_3 ibias cell3_4 vss nmos_lvt l=20n nfin=64 asej={64*aj} adej={64*aj} psej={2*(64*pf+ps)} pdej={2*(64*pf+ps)} $ 8 times the unit's device
Ncell3_4 cell3_4 ibias cell3_5 vss nmos_lvt l=20n nfin=64 asej={64*aj} adej={64*aj} psej={2*(64*pf+ps)} pdej={2*(64*pf+ps)} $ 8 times the unit's device
Ncell3_5 cell3_5 ibias cell3_6 vss nmos_lvt l=20n nfin=64 asej={64*aj} adej={64*aj} psej={2*(64*pf+ps)} pdej={2*(64*pf+ps)} $ 8 times the unit's device
Ncell3_6 cell3_6 ibias cell3_7 vss nmos_lvt l=20n nfin=64 asej={64*aj} adej={64*aj} psej={2*(64*pf+ps)} pdej={2*(64*pf+ps)} $ 8 times the unit's device
Ncell3_7 cell3_7 ibias vss vss nmos_lvt l=20n nfin=64 asej={64*aj} adej={64*aj} psej={2*(64*pf+ps)} pdej={2*(64*pf+ps)} $ 8 times the unit's device
Nsw3 trimsum trim3 cell3 vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={2*(8*pf+ps)} pdej={2*(8*pf+ps)} $ a fin a unit, as the summer's tap switches

* weight 16
Ncell4_0 cell4 ibias cell4_1 vss nmos_lvt l=20n nfin=96 asej={96*aj} adej={96*aj} psej={2*(96*pf+ps)} pdej={2*(96*pf+ps)} $ 16 times the unit's device
Ncell4_1 cell4_1 ibias cell4_2 vss nmos_lvt l=20n nfin=112 asej={112*aj} adej={112*aj} psej={2*(112*pf+ps)} pdej={2*(112*pf+ps)} $ 16 times the unit's device
Ncell4_2 cell4_2 ibias cell4_3 vss nmos_lvt l=20n nfin=128 asej={128*aj} adej={128*aj} psej={2*(128*pf+ps)} pdej={2*(128*pf+ps)} $ 16 times the unit's device
Ncell4_3 cell4_3 ibias cell4_4 vss nmos_lvt l=20n nfin=128 asej={128*aj} adej={128*aj} psej={2*(128*pf+ps)} pdej={2*(128*pf+ps)} $ 16 times the unit's device
Ncell4_4 cell4_4 ibias cell4_5 vss nmos_lvt l=20n nfin=128 asej={128*aj} adej={128*aj} psej={2*(128*pf+ps)} pdej={2*(128*pf+ps)} $ 16 times the unit's device
Ncell4_5 cell4_5 ibias cell4_6 vss nmos_lvt l=20n nfin=128 asej={128*aj} adej={128*aj} psej={2*(128*pf+ps)} pdej={2*(128*pf+ps)} $ 16 times the unit's device
Ncell4_6 cell4_6 ibias cell4_7 vss nmos_lvt l=20n nfin=128 asej={128*aj} adej={128*aj} psej={2*(128*pf+ps)} pdej={2*(128*pf+ps)} $ 16 times the unit's device
Ncell4_7 cell4_7 ibias vss vss nmos_lvt l=20n nfin=128 asej={128*aj} adej={128*aj} psej={2*(128*pf+ps)} pdej={2*(128*pf+ps)} $ 16 times the unit's device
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
Cw_cell0_4 cell0_4 vss {cwire}
Cw_cell0_5 cell0_5 vss {cwire}
Cw_cell0_6 cell0_6 vss {cwire}
Cw_cell0_7 cell0_7 vss {cwire}
Cw_cell1 cell1 vss {cwire}
Cw_cell1_1 cell1_1 vss {cwire}
Cw_cell1_2 cell1_2 vss {cwire}
Cw_cell1_3 cell1_3 vss {cwire}
Cw_cell1_4 cell1_4 vss {cwire}
Cw_cell1_5 cell1_5 vss {cwire}
Cw_cell1_6 cell1_6 vss {cwire}
Cw_cell1_7 cell1_7 vss {cwire}
Cw_cell2 cell2 vss {cwire}
Cw_cell2_1 cell2_1 vss {cwire}
Cw_cell2_2 cell2_2 vss {cwire}
Cw_cell2_3 cell2_3 vss {cwire}
Cw_cell2_4 cell2_4 vss {cwire}
Cw_cell2_5 cell2_5 vss {cwire}
Cw_cell2_6 cell2_6 vss {cwire}
Cw_cell2_7 cell2_7 vss {cwire}
Cw_cell3 cell3 vss {cwire}
Cw_cell3_1 cell3_1 vss {cwire}
Cw_cell3_2 cell3_2 vss {cwire}
Cw_cell3_3 cell3_3 vss {cwire}
Cw_cell3_4 cell3_4 vss {cwire}
Cw_cell3_5 cell3_5 vss {cwire}
Cw_cell3_6 cell3_6 vss {cwire}
Cw_cell3_7 cell3_7 vss {cwire}
Cw_cell4 cell4 vss {cwire}
Cw_cell4_1 cell4_1 vss {cwire}
Cw_cell4_2 cell4_2 vss {cwire}
Cw_cell4_3 cell4_3 vss {cwire}
Cw_cell4_4 cell4_4 vss {cwire}
Cw_cell4_5 cell4_5 vss {cwire}
Cw_cell4_6 cell4_6 vss {cwire}
Cw_cell4_7 cell4_7 vss {cwire}
.ends trim_dac
