* Error level resistor string
.subckt level_dac elev0 elev1 elev2 elev3 elev4 refp refn vdd vss
.param ja=9.18e-16 jp=27n jl=34n

* string, 3.3 mV a step at 20 uA
Rtop vdd t31 {7385*rscale}
R31 t31 t30 {165*rscale}
R30 t30 t29 {165*rscale}
R29 t29 t28 {165*rscale}
R28 t28 t27 {165*rscale}
R27 t27 t26 {165*rscale}
R26 t26 t25 {165*rscale}
R25 t25 t24 {165*rscale}
R24 t24 t23 {165*rscale}
R23 t23 t22 {165*rscale}
R22 t22 t21 {165*rscale}
R21 t21 t20 {165*rscale}
R20 t20 t19 {165*rscale}
R19 t19 t18 {165*rscale}
R18 t18 t17 {165*rscale}
R17 t17 t16 {165*rscale}
R16 t16 t15 {165*rscale}
R15 t15 t14 {165*rscale}
R14 t14 t13 {165*rscale}
R13 t13 t12 {165*rscale}
R12 t12 t11 {165*rscale}
R11 t11 t10 {165*rscale}
R10 t10 t9 {165*rscale}
R9 t9 t8 {165*rscale}
R8 t8 t7 {165*rscale}
R7 t7 t6 {165*rscale}
R6 t6 t5 {165*rscale}
R5 t5 t4 {165*rscale}
R4 t4 t3 {165*rscale}
R3 t3 t2 {165*rscale}
R2 t2 t1 {165*rscale}
R1 t1 refn {165*rscale}
Rbot refn vss {22500*rscale}

* code buffers
Nb0_n e0b elev0 vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ DC code, minimum size
Nb0_p e0b elev0 vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt0_n e0t e0b vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt0_p e0t e0b vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nb1_n e1b elev1 vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nb1_p e1b elev1 vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt1_n e1t e1b vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt1_p e1t e1b vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nb2_n e2b elev2 vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nb2_p e2b elev2 vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt2_n e2t e2b vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt2_p e2t e2b vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nb3_n e3b elev3 vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nb3_p e3b elev3 vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt3_n e3t e3b vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt3_p e3t e3b vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nb4_n e4b elev4 vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nb4_p e4b elev4 vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt4_n e4t e4b vss vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size
Nt4_p e4t e4b vdd vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ minimum size

* selector, bit 0
Ns0_0a_n refn e0b s1_0 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_0a_p refn e0t s1_0 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, PMOS half, passes mid-rail levels
Ns0_0b_n t1 e0t s1_0 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_0b_p t1 e0b s1_0 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_1a_n t2 e0b s1_1 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_1a_p t2 e0t s1_1 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_1b_n t3 e0t s1_1 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_1b_p t3 e0b s1_1 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_2a_n t4 e0b s1_2 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_2a_p t4 e0t s1_2 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_2b_n t5 e0t s1_2 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_2b_p t5 e0b s1_2 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_3a_n t6 e0b s1_3 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_3a_p t6 e0t s1_3 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_3b_n t7 e0t s1_3 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_3b_p t7 e0b s1_3 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_4a_n t8 e0b s1_4 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_4a_p t8 e0t s1_4 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_4b_n t9 e0t s1_4 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_4b_p t9 e0b s1_4 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_5a_n t10 e0b s1_5 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_5a_p t10 e0t s1_5 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_5b_n t11 e0t s1_5 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_5b_p t11 e0b s1_5 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_6a_n t12 e0b s1_6 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_6a_p t12 e0t s1_6 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_6b_n t13 e0t s1_6 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_6b_p t13 e0b s1_6 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_7a_n t14 e0b s1_7 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_7a_p t14 e0t s1_7 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_7b_n t15 e0t s1_7 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_7b_p t15 e0b s1_7 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_8a_n t16 e0b s1_8 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_8a_p t16 e0t s1_8 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_8b_n t17 e0t s1_8 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_8b_p t17 e0b s1_8 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_9a_n t18 e0b s1_9 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_9a_p t18 e0t s1_9 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_9b_n t19 e0t s1_9 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_9b_p t19 e0b s1_9 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_10a_n t20 e0b s1_10 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_10a_p t20 e0t s1_10 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_10b_n t21 e0t s1_10 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_10b_p t21 e0b s1_10 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_11a_n t22 e0b s1_11 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_11a_p t22 e0t s1_11 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_11b_n t23 e0t s1_11 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_11b_p t23 e0b s1_11 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_12a_n t24 e0b s1_12 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_12a_p t24 e0t s1_12 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_12b_n t25 e0t s1_12 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_12b_p t25 e0b s1_12 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_13a_n t26 e0b s1_13 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_13a_p t26 e0t s1_13 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_13b_n t27 e0t s1_13 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_13b_p t27 e0b s1_13 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_14a_n t28 e0b s1_14 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_14a_p t28 e0t s1_14 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_14b_n t29 e0t s1_14 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_14b_p t29 e0b s1_14 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns0_15a_n t30 e0b s1_15 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns0_15a_p t30 e0t s1_15 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns0_15b_n t31 e0t s1_15 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns0_15b_p t31 e0b s1_15 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half

* selector, bit 1
Ns1_0a_n s1_0 e1b s2_0 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns1_0a_p s1_0 e1t s2_0 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, PMOS half, passes mid-rail levels
Ns1_0b_n s1_1 e1t s2_0 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns1_0b_p s1_1 e1b s2_0 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns1_1a_n s1_2 e1b s2_1 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns1_1a_p s1_2 e1t s2_1 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns1_1b_n s1_3 e1t s2_1 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns1_1b_p s1_3 e1b s2_1 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns1_2a_n s1_4 e1b s2_2 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns1_2a_p s1_4 e1t s2_2 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns1_2b_n s1_5 e1t s2_2 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns1_2b_p s1_5 e1b s2_2 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns1_3a_n s1_6 e1b s2_3 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns1_3a_p s1_6 e1t s2_3 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns1_3b_n s1_7 e1t s2_3 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns1_3b_p s1_7 e1b s2_3 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns1_4a_n s1_8 e1b s2_4 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns1_4a_p s1_8 e1t s2_4 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns1_4b_n s1_9 e1t s2_4 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns1_4b_p s1_9 e1b s2_4 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns1_5a_n s1_10 e1b s2_5 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns1_5a_p s1_10 e1t s2_5 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns1_5b_n s1_11 e1t s2_5 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns1_5b_p s1_11 e1b s2_5 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns1_6a_n s1_12 e1b s2_6 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns1_6a_p s1_12 e1t s2_6 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns1_6b_n s1_13 e1t s2_6 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns1_6b_p s1_13 e1b s2_6 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns1_7a_n s1_14 e1b s2_7 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns1_7a_p s1_14 e1t s2_7 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns1_7b_n s1_15 e1t s2_7 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns1_7b_p s1_15 e1b s2_7 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half

* selector, bit 2
Ns2_0a_n s2_0 e2b s3_0 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns2_0a_p s2_0 e2t s3_0 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, PMOS half, passes mid-rail levels
Ns2_0b_n s2_1 e2t s3_0 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns2_0b_p s2_1 e2b s3_0 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns2_1a_n s2_2 e2b s3_1 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns2_1a_p s2_2 e2t s3_1 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns2_1b_n s2_3 e2t s3_1 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns2_1b_p s2_3 e2b s3_1 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns2_2a_n s2_4 e2b s3_2 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns2_2a_p s2_4 e2t s3_2 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns2_2b_n s2_5 e2t s3_2 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns2_2b_p s2_5 e2b s3_2 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns2_3a_n s2_6 e2b s3_3 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns2_3a_p s2_6 e2t s3_3 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns2_3b_n s2_7 e2t s3_3 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns2_3b_p s2_7 e2b s3_3 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half

* selector, bit 3
Ns3_0a_n s3_0 e3b s4_0 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns3_0a_p s3_0 e3t s4_0 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, PMOS half, passes mid-rail levels
Ns3_0b_n s3_1 e3t s4_0 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns3_0b_p s3_1 e3b s4_0 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half
Ns3_1a_n s3_2 e3b s4_1 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns3_1a_p s3_2 e3t s4_1 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, PMOS half
Ns3_1b_n s3_3 e3t s4_1 vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns3_1b_p s3_3 e3b s4_1 vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half

* selector, bit 4
Ns4_0a_n s4_0 e4b refp vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, minimum size, NMOS half
Ns4_0a_p s4_0 e4t refp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ lower input, PMOS half, passes mid-rail levels
Ns4_0b_n s4_1 e4t refp vss nmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, NMOS half
Ns4_0b_p s4_1 e4b refp vdd pmos_lvt l=20n nfin=1 asej={ja} adej={ja} psej={2*(jp+jl)} pdej={2*(jp+jl)} $ upper input, minimum size, PMOS half

* kickback reservoirs
Cdp refp vss {1p*cscale}
Cdn refn vss {1p*cscale}

* wire loads
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t16 t16 vss {cwire}
Cw_t17 t17 vss {cwire}
Cw_t18 t18 vss {cwire}
Cw_t19 t19 vss {cwire}
Cw_t20 t20 vss {cwire}
Cw_t21 t21 vss {cwire}
Cw_t22 t22 vss {cwire}
Cw_t23 t23 vss {cwire}
Cw_t24 t24 vss {cwire}
Cw_t25 t25 vss {cwire}
Cw_t26 t26 vss {cwire}
Cw_t27 t27 vss {cwire}
Cw_t28 t28 vss {cwire}
Cw_t29 t29 vss {cwire}
Cw_t30 t30 vss {cwire}
Cw_t31 t31 vss {cwire}
Cw_e0b e0b vss {cwire}
Cw_e0t e0t vss {cwire}
Cw_e1b e1b vss {cwire}
Cw_e1t e1t vss {cwire}
Cw_e2b e2b vss {cwire}
Cw_e2t e2t vss {cwire}
Cw_e3b e3b vss {cwire}
Cw_e3t e3t vss {cwire}
Cw_e4b e4b vss {cwire}
Cw_e4t e4t vss {cwire}
Cw_s1_0 s1_0 vss {cwire}
Cw_s1_1 s1_1 vss {cwire}
Cw_s1_2 s1_2 vss {cwire}
Cw_s1_3 s1_3 vss {cwire}
Cw_s1_4 s1_4 vss {cwire}
Cw_s1_5 s1_5 vss {cwire}
Cw_s1_6 s1_6 vss {cwire}
Cw_s1_7 s1_7 vss {cwire}
Cw_s1_8 s1_8 vss {cwire}
Cw_s1_9 s1_9 vss {cwire}
Cw_s1_10 s1_10 vss {cwire}
Cw_s1_11 s1_11 vss {cwire}
Cw_s1_12 s1_12 vss {cwire}
Cw_s1_13 s1_13 vss {cwire}
Cw_s1_14 s1_14 vss {cwire}
Cw_s1_15 s1_15 vss {cwire}
Cw_s2_0 s2_0 vss {cwire}
Cw_s2_1 s2_1 vss {cwire}
Cw_s2_2 s2_2 vss {cwire}
Cw_s2_3 s2_3 vss {cwire}
Cw_s2_4 s2_4 vss {cwire}
Cw_s2_5 s2_5 vss {cwire}
Cw_s2_6 s2_6 vss {cwire}
Cw_s2_7 s2_7 vss {cwire}
Cw_s3_0 s3_0 vss {cwire}
Cw_s3_1 s3_1 vss {cwire}
Cw_s3_2 s3_2 vss {cwire}
Cw_s3_3 s3_3 vss {cwire}
Cw_s4_0 s4_0 vss {cwire}
Cw_s4_1 s4_1 vss {cwire}
.ends level_dac
