* Half-rate clock buffer
.subckt clkbuf ckp ckn ck0 ck180 vdd vss
.param ja=9.18e-16 jp=27n jl=34n

* true phase
Na_n a ckp vss vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ 50 ohm source takes a large first stage
Na_p a ckp vdd vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ matched rise and fall
N0_n ck0 a vss vss nmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={2*(24*jp+jl)} pdej={2*(24*jp+jl)} $ about 12 fF of slicers, flops and divider
N0_p ck0 a vdd vdd pmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={2*(24*jp+jl)} pdej={2*(24*jp+jl)} $ matched rise and fall

* complementary phase
Nb_n b ckn vss vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ mirror of the true phase
Nb_p b ckn vdd vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ mirror of the true phase
N180_n ck180 b vss vss nmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={2*(24*jp+jl)} pdej={2*(24*jp+jl)} $ mirror of the true phase
N180_p ck180 b vdd vdd pmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={2*(24*jp+jl)} pdej={2*(24*jp+jl)} $ mirror of the true phase

* phase alignment
Nxab_n b a vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ weak against the 8-fin stage
Nxab_p b a vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ weak against the 8-fin stage
Nxba_n a b vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ weak against the 8-fin stage
Nxba_p a b vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={2*(3*jp+jl)} pdej={2*(3*jp+jl)} $ weak against the 8-fin stage
Nxo_n ck180 ck0 vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={2*(4*jp+jl)} pdej={2*(4*jp+jl)} $ pulls unequal loads together
Nxo_p ck180 ck0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={2*(4*jp+jl)} pdej={2*(4*jp+jl)} $ pulls unequal loads together
Nxc_n ck0 ck180 vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={2*(4*jp+jl)} pdej={2*(4*jp+jl)} $ pulls unequal loads together
Nxc_p ck0 ck180 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={2*(4*jp+jl)} pdej={2*(4*jp+jl)} $ pulls unequal loads together

* wire loads
Cw_a a vss {cwire}
Cw_b b vss {cwire}
.ends clkbuf
