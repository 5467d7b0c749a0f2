* Error level resistor string, two wipers
* written by python3 circuits/level_dac.py > circuits/level_dac.sp
.subckt level_dac elev0 elev1 elev2 elev3 elev4 refp refn vdd vss
.param ja=9.18e-16 jp=27n jl=34n

* string, 3.5 mV a tap at 100 uA, centred on 0.775 of vdd
* refp climbs from the centre tap and refn falls from it by the same
* count, so the common mode holds at every code.
Rtop vdd u31 {490*rscale} $ headroom above the top tap
Ru31 u31 u30 {35*rscale} $ 0.31 of vdd at code 31
Ru30 u30 u29 {35*rscale} $ 0.31 of vdd at code 31
Ru29 u29 u28 {35*rscale} $ 0.31 of vdd at code 31
Ru28 u28 u27 {35*rscale} $ 0.31 of vdd at code 31
Ru27 u27 u26 {35*rscale} $ 0.31 of vdd at code 31
Ru26 u26 u25 {35*rscale} $ 0.31 of vdd at code 31
Ru25 u25 u24 {35*rscale} $ 0.31 of vdd at code 31
Ru24 u24 u23 {35*rscale} $ 0.31 of vdd at code 31
Ru23 u23 u22 {35*rscale} $ 0.31 of vdd at code 31
Ru22 u22 u21 {35*rscale} $ 0.31 of vdd at code 31
Ru21 u21 u20 {35*rscale} $ 0.31 of vdd at code 31
Ru20 u20 u19 {35*rscale} $ 0.31 of vdd at code 31
Ru19 u19 u18 {35*rscale} $ 0.31 of vdd at code 31
Ru18 u18 u17 {35*rscale} $ 0.31 of vdd at code 31
Ru17 u17 u16 {35*rscale} $ 0.31 of vdd at code 31
Ru16 u16 u15 {35*rscale} $ 0.31 of vdd at code 31
Ru15 u15 u14 {35*rscale} $ 0.31 of vdd at code 31
Ru14 u14 u13 {35*rscale} $ 0.31 of vdd at code 31
Ru13 u13 u12 {35*rscale} $ 0.31 of vdd at code 31
Ru12 u12 u11 {35*rscale} $ 0.31 of vdd at code 31
Ru11 u11 u10 {35*rscale} $ 0.31 of vdd at code 31
Ru10 u10 u9 {35*rscale} $ 0.31 of vdd at code 31
Ru9 u9 u8 {35*rscale} $ 0.31 of vdd at code 31
Ru8 u8 u7 {35*rscale} $ 0.31 of vdd at code 31
Ru7 u7 u6 {35*rscale} $ 0.31 of vdd at code 31
Ru6 u6 u5 {35*rscale} $ 0.31 of vdd at code 31
Ru5 u5 u4 {35*rscale} $ 0.31 of vdd at code 31
Ru4 u4 u3 {35*rscale} $ 0.31 of vdd at code 31
Ru3 u3 u2 {35*rscale} $ 0.31 of vdd at code 31
Ru2 u2 u1 {35*rscale} $ 0.31 of vdd at code 31
Ru1 u1 mid {35*rscale} $ 0.31 of vdd at code 31
Rd1 mid d1 {35*rscale} $ 0.31 of vdd at code 31
Rd2 d1 d2 {35*rscale} $ 0.31 of vdd at code 31
Rd3 d2 d3 {35*rscale} $ 0.31 of vdd at code 31
Rd4 d3 d4 {35*rscale} $ 0.31 of vdd at code 31
Rd5 d4 d5 {35*rscale} $ 0.31 of vdd at code 31
Rd6 d5 d6 {35*rscale} $ 0.31 of vdd at code 31
Rd7 d6 d7 {35*rscale} $ 0.31 of vdd at code 31
Rd8 d7 d8 {35*rscale} $ 0.31 of vdd at code 31
Rd9 d8 d9 {35*rscale} $ 0.31 of vdd at code 31
Rd10 d9 d10 {35*rscale} $ 0.31 of vdd at code 31
Rd11 d10 d11 {35*rscale} $ 0.31 of vdd at code 31
Rd12 d11 d12 {35*rscale} $ 0.31 of vdd at code 31
Rd13 d12 d13 {35*rscale} $ 0.31 of vdd at code 31
Rd14 d13 d14 {35*rscale} $ 0.31 of vdd at code 31
Rd15 d14 d15 {35*rscale} $ 0.31 of vdd at code 31
Rd16 d15 d16 {35*rscale} $ 0.31 of vdd at code 31
Rd17 d16 d17 {35*rscale} $ 0.31 of vdd at code 31
Rd18 d17 d18 {35*rscale} $ 0.31 of vdd at code 31
Rd19 d18 d19 {35*rscale} $ 0.31 of vdd at code 31
Rd20 d19 d20 {35*rscale} $ 0.31 of vdd at code 31
Rd21 d20 d21 {35*rscale} $ 0.31 of vdd at code 31
Rd22 d21 d22 {35*rscale} $ 0.31 of vdd at code 31
Rd23 d22 d23 {35*rscale} $ 0.31 of vdd at code 31
Rd24 d23 d24 {35*rscale} $ 0.31 of vdd at code 31
Rd25 d24 d25 {35*rscale} $ 0.31 of vdd at code 31
Rd26 d25 d26 {35*rscale} $ 0.31 of vdd at code 31
Rd27 d26 d27 {35*rscale} $ 0.31 of vdd at code 31
Rd28 d27 d28 {35*rscale} $ 0.31 of vdd at code 31
Rd29 d28 d29 {35*rscale} $ 0.31 of vdd at code 31
Rd30 d29 d30 {35*rscale} $ 0.31 of vdd at code 31
Rd31 d30 d31 {35*rscale} $ 0.31 of vdd at code 31
Rbot d31 vss {4340*rscale} $ centre at the summer's common mode

* code buffers
Nb0_n e0b elev0 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nb0_p e0b elev0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nt0_n e0t e0b vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC
Nt0_p e0t e0b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC
Nb1_n e1b elev1 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nb1_p e1b elev1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nt1_n e1t e1b vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC
Nt1_p e1t e1b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC
Nb2_n e2b elev2 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nb2_p e2b elev2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nt2_n e2t e2b vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC
Nt2_p e2t e2b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC
Nb3_n e3b elev3 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nb3_p e3b elev3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nt3_n e3t e3b vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC
Nt3_p e3t e3b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC
Nb4_n e4b elev4 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nb4_p e4b elev4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ DC code, minimum size
Nt4_n e4t e4b vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC
Nt4_p e4t e4b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={2*(1*jp+jl)} pdej={2*(1*jp+jl)} $ drives 16 switch gates at DC

* refp selector, bit 0
Np0_0a_n mid e0b p1_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_0a_p mid e0t p1_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_0b_n u1 e0t p1_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_0b_p u1 e0b p1_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_1a_n u2 e0b p1_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_1a_p u2 e0t p1_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_1b_n u3 e0t p1_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_1b_p u3 e0b p1_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_2a_n u4 e0b p1_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_2a_p u4 e0t p1_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_2b_n u5 e0t p1_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_2b_p u5 e0b p1_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_3a_n u6 e0b p1_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_3a_p u6 e0t p1_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_3b_n u7 e0t p1_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_3b_p u7 e0b p1_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_4a_n u8 e0b p1_4 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_4a_p u8 e0t p1_4 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_4b_n u9 e0t p1_4 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_4b_p u9 e0b p1_4 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_5a_n u10 e0b p1_5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_5a_p u10 e0t p1_5 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_5b_n u11 e0t p1_5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_5b_p u11 e0b p1_5 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_6a_n u12 e0b p1_6 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_6a_p u12 e0t p1_6 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_6b_n u13 e0t p1_6 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_6b_p u13 e0b p1_6 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_7a_n u14 e0b p1_7 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_7a_p u14 e0t p1_7 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_7b_n u15 e0t p1_7 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_7b_p u15 e0b p1_7 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_8a_n u16 e0b p1_8 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_8a_p u16 e0t p1_8 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_8b_n u17 e0t p1_8 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_8b_p u17 e0b p1_8 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_9a_n u18 e0b p1_9 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_9a_p u18 e0t p1_9 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_9b_n u19 e0t p1_9 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_9b_p u19 e0b p1_9 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_10a_n u20 e0b p1_10 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_10a_p u20 e0t p1_10 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_10b_n u21 e0t p1_10 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_10b_p u21 e0b p1_10 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_11a_n u22 e0b p1_11 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_11a_p u22 e0t p1_11 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_11b_n u23 e0t p1_11 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_11b_p u23 e0b p1_11 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_12a_n u24 e0b p1_12 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_12a_p u24 e0t p1_12 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_12b_n u25 e0t p1_12 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_12b_p u25 e0b p1_12 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_13a_n u26 e0b p1_13 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_13a_p u26 e0t p1_13 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_13b_n u27 e0t p1_13 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_13b_p u27 e0b p1_13 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_14a_n u28 e0b p1_14 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_14a_p u28 e0t p1_14 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_14b_n u29 e0t p1_14 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_14b_p u29 e0b p1_14 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np0_15a_n u30 e0b p1_15 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np0_15a_p u30 e0t p1_15 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np0_15b_n u31 e0t p1_15 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np0_15b_p u31 e0b p1_15 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* refp selector, bit 1
Np1_0a_n p1_0 e1b p2_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np1_0a_p p1_0 e1t p2_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np1_0b_n p1_1 e1t p2_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np1_0b_p p1_1 e1b p2_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np1_1a_n p1_2 e1b p2_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np1_1a_p p1_2 e1t p2_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np1_1b_n p1_3 e1t p2_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np1_1b_p p1_3 e1b p2_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np1_2a_n p1_4 e1b p2_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np1_2a_p p1_4 e1t p2_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np1_2b_n p1_5 e1t p2_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np1_2b_p p1_5 e1b p2_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np1_3a_n p1_6 e1b p2_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np1_3a_p p1_6 e1t p2_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np1_3b_n p1_7 e1t p2_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np1_3b_p p1_7 e1b p2_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np1_4a_n p1_8 e1b p2_4 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np1_4a_p p1_8 e1t p2_4 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np1_4b_n p1_9 e1t p2_4 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np1_4b_p p1_9 e1b p2_4 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np1_5a_n p1_10 e1b p2_5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np1_5a_p p1_10 e1t p2_5 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np1_5b_n p1_11 e1t p2_5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np1_5b_p p1_11 e1b p2_5 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np1_6a_n p1_12 e1b p2_6 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np1_6a_p p1_12 e1t p2_6 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np1_6b_n p1_13 e1t p2_6 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np1_6b_p p1_13 e1b p2_6 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np1_7a_n p1_14 e1b p2_7 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np1_7a_p p1_14 e1t p2_7 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np1_7b_n p1_15 e1t p2_7 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np1_7b_p p1_15 e1b p2_7 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* refp selector, bit 2
Np2_0a_n p2_0 e2b p3_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np2_0a_p p2_0 e2t p3_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np2_0b_n p2_1 e2t p3_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np2_0b_p p2_1 e2b p3_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np2_1a_n p2_2 e2b p3_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np2_1a_p p2_2 e2t p3_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np2_1b_n p2_3 e2t p3_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np2_1b_p p2_3 e2b p3_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np2_2a_n p2_4 e2b p3_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np2_2a_p p2_4 e2t p3_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np2_2b_n p2_5 e2t p3_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np2_2b_p p2_5 e2b p3_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np2_3a_n p2_6 e2b p3_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np2_3a_p p2_6 e2t p3_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np2_3b_n p2_7 e2t p3_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np2_3b_p p2_7 e2b p3_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* refp selector, bit 3
Np3_0a_n p3_0 e3b p4_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np3_0a_p p3_0 e3t p4_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np3_0b_n p3_1 e3t p4_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np3_0b_p p3_1 e3b p4_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Np3_1a_n p3_2 e3b p4_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np3_1a_p p3_2 e3t p4_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np3_1b_n p3_3 e3t p4_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np3_1b_p p3_3 e3b p4_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* refp selector, bit 4
Np4_0a_n p4_0 e4b refp vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Np4_0a_p p4_0 e4t refp vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Np4_0b_n p4_1 e4t refp vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Np4_0b_p p4_1 e4b refp vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* refn selector, bit 0
Nn0_0a_n mid e0b n1_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_0a_p mid e0t n1_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_0b_n d1 e0t n1_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_0b_p d1 e0b n1_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_1a_n d2 e0b n1_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_1a_p d2 e0t n1_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_1b_n d3 e0t n1_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_1b_p d3 e0b n1_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_2a_n d4 e0b n1_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_2a_p d4 e0t n1_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_2b_n d5 e0t n1_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_2b_p d5 e0b n1_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_3a_n d6 e0b n1_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_3a_p d6 e0t n1_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_3b_n d7 e0t n1_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_3b_p d7 e0b n1_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_4a_n d8 e0b n1_4 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_4a_p d8 e0t n1_4 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_4b_n d9 e0t n1_4 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_4b_p d9 e0b n1_4 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_5a_n d10 e0b n1_5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_5a_p d10 e0t n1_5 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_5b_n d11 e0t n1_5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_5b_p d11 e0b n1_5 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_6a_n d12 e0b n1_6 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_6a_p d12 e0t n1_6 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_6b_n d13 e0t n1_6 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_6b_p d13 e0b n1_6 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_7a_n d14 e0b n1_7 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_7a_p d14 e0t n1_7 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_7b_n d15 e0t n1_7 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_7b_p d15 e0b n1_7 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_8a_n d16 e0b n1_8 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_8a_p d16 e0t n1_8 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_8b_n d17 e0t n1_8 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_8b_p d17 e0b n1_8 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_9a_n d18 e0b n1_9 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_9a_p d18 e0t n1_9 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_9b_n d19 e0t n1_9 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_9b_p d19 e0b n1_9 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_10a_n d20 e0b n1_10 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_10a_p d20 e0t n1_10 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_10b_n d21 e0t n1_10 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_10b_p d21 e0b n1_10 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_11a_n d22 e0b n1_11 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_11a_p d22 e0t n1_11 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_11b_n d23 e0t n1_11 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_11b_p d23 e0b n1_11 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_12a_n d24 e0b n1_12 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_12a_p d24 e0t n1_12 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_12b_n d25 e0t n1_12 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_12b_p d25 e0b n1_12 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_13a_n d26 e0b n1_13 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_13a_p d26 e0t n1_13 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_13b_n d27 e0t n1_13 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_13b_p d27 e0b n1_13 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_14a_n d28 e0b n1_14 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_14a_p d28 e0t n1_14 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_14b_n d29 e0t n1_14 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_14b_p d29 e0b n1_14 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn0_15a_n d30 e0b n1_15 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn0_15a_p d30 e0t n1_15 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn0_15b_n d31 e0t n1_15 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn0_15b_p d31 e0b n1_15 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* refn selector, bit 1
Nn1_0a_n n1_0 e1b n2_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn1_0a_p n1_0 e1t n2_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn1_0b_n n1_1 e1t n2_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn1_0b_p n1_1 e1b n2_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn1_1a_n n1_2 e1b n2_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn1_1a_p n1_2 e1t n2_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn1_1b_n n1_3 e1t n2_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn1_1b_p n1_3 e1b n2_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn1_2a_n n1_4 e1b n2_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn1_2a_p n1_4 e1t n2_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn1_2b_n n1_5 e1t n2_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn1_2b_p n1_5 e1b n2_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn1_3a_n n1_6 e1b n2_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn1_3a_p n1_6 e1t n2_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn1_3b_n n1_7 e1t n2_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn1_3b_p n1_7 e1b n2_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn1_4a_n n1_8 e1b n2_4 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn1_4a_p n1_8 e1t n2_4 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn1_4b_n n1_9 e1t n2_4 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn1_4b_p n1_9 e1b n2_4 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn1_5a_n n1_10 e1b n2_5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn1_5a_p n1_10 e1t n2_5 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn1_5b_n n1_11 e1t n2_5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn1_5b_p n1_11 e1b n2_5 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn1_6a_n n1_12 e1b n2_6 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn1_6a_p n1_12 e1t n2_6 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn1_6b_n n1_13 e1t n2_6 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn1_6b_p n1_13 e1b n2_6 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn1_7a_n n1_14 e1b n2_7 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn1_7a_p n1_14 e1t n2_7 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn1_7b_n n1_15 e1t n2_7 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn1_7b_p n1_15 e1b n2_7 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* refn selector, bit 2
Nn2_0a_n n2_0 e2b n3_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn2_0a_p n2_0 e2t n3_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn2_0b_n n2_1 e2t n3_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn2_0b_p n2_1 e2b n3_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn2_1a_n n2_2 e2b n3_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn2_1a_p n2_2 e2t n3_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn2_1b_n n2_3 e2t n3_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn2_1b_p n2_3 e2b n3_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn2_2a_n n2_4 e2b n3_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn2_2a_p n2_4 e2t n3_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn2_2b_n n2_5 e2t n3_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn2_2b_p n2_5 e2b n3_2 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn2_3a_n n2_6 e2b n3_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn2_3a_p n2_6 e2t n3_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn2_3b_n n2_7 e2t n3_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn2_3b_p n2_7 e2b n3_3 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* refn selector, bit 3
Nn3_0a_n n3_0 e3b n4_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn3_0a_p n3_0 e3t n4_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn3_0b_n n3_1 e3t n4_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn3_0b_p n3_1 e3b n4_0 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd
Nn3_1a_n n3_2 e3b n4_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn3_1a_p n3_2 e3t n4_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn3_1b_n n3_3 e3t n4_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn3_1b_p n3_3 e3b n4_1 vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* refn selector, bit 4
Nn4_0a_n n4_0 e4b refn vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, 8 fins, settles in 6 ns
Nn4_0a_p n4_0 e4t refn vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ lower tap, carries the levels near vdd
Nn4_0b_n n4_1 e4t refn vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, 8 fins, settles in 6 ns
Nn4_0b_p n4_1 e4b refn vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={2*(8*jp+jl)} pdej={2*(8*jp+jl)} $ upper tap, carries the levels near vdd

* kickback reservoirs
* Kept small, so that the level settles within 6 ns of power-up or of a
* code change. The error slicer's 320 ohm inputs filter the kickback.
Cdp refp vss {0.1p*cscale}
Cdn refn vss {0.1p*cscale}

* wire loads
Cw_mid mid vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_u3 u3 vss {cwire}
Cw_u4 u4 vss {cwire}
Cw_u5 u5 vss {cwire}
Cw_u6 u6 vss {cwire}
Cw_u7 u7 vss {cwire}
Cw_u8 u8 vss {cwire}
Cw_u9 u9 vss {cwire}
Cw_u10 u10 vss {cwire}
Cw_u11 u11 vss {cwire}
Cw_u12 u12 vss {cwire}
Cw_u13 u13 vss {cwire}
Cw_u14 u14 vss {cwire}
Cw_u15 u15 vss {cwire}
Cw_u16 u16 vss {cwire}
Cw_u17 u17 vss {cwire}
Cw_u18 u18 vss {cwire}
Cw_u19 u19 vss {cwire}
Cw_u20 u20 vss {cwire}
Cw_u21 u21 vss {cwire}
Cw_u22 u22 vss {cwire}
Cw_u23 u23 vss {cwire}
Cw_u24 u24 vss {cwire}
Cw_u25 u25 vss {cwire}
Cw_u26 u26 vss {cwire}
Cw_u27 u27 vss {cwire}
Cw_u28 u28 vss {cwire}
Cw_u29 u29 vss {cwire}
Cw_u30 u30 vss {cwire}
Cw_u31 u31 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d6 d6 vss {cwire}
Cw_d7 d7 vss {cwire}
Cw_d8 d8 vss {cwire}
Cw_d9 d9 vss {cwire}
Cw_d10 d10 vss {cwire}
Cw_d11 d11 vss {cwire}
Cw_d12 d12 vss {cwire}
Cw_d13 d13 vss {cwire}
Cw_d14 d14 vss {cwire}
Cw_d15 d15 vss {cwire}
Cw_d16 d16 vss {cwire}
Cw_d17 d17 vss {cwire}
Cw_d18 d18 vss {cwire}
Cw_d19 d19 vss {cwire}
Cw_d20 d20 vss {cwire}
Cw_d21 d21 vss {cwire}
Cw_d22 d22 vss {cwire}
Cw_d23 d23 vss {cwire}
Cw_d24 d24 vss {cwire}
Cw_d25 d25 vss {cwire}
Cw_d26 d26 vss {cwire}
Cw_d27 d27 vss {cwire}
Cw_d28 d28 vss {cwire}
Cw_d29 d29 vss {cwire}
Cw_d30 d30 vss {cwire}
Cw_d31 d31 vss {cwire}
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
Cw_p1_0 p1_0 vss {cwire}
Cw_p1_1 p1_1 vss {cwire}
Cw_p1_2 p1_2 vss {cwire}
Cw_p1_3 p1_3 vss {cwire}
Cw_p1_4 p1_4 vss {cwire}
Cw_p1_5 p1_5 vss {cwire}
Cw_p1_6 p1_6 vss {cwire}
Cw_p1_7 p1_7 vss {cwire}
Cw_p1_8 p1_8 vss {cwire}
Cw_p1_9 p1_9 vss {cwire}
Cw_p1_10 p1_10 vss {cwire}
Cw_p1_11 p1_11 vss {cwire}
Cw_p1_12 p1_12 vss {cwire}
Cw_p1_13 p1_13 vss {cwire}
Cw_p1_14 p1_14 vss {cwire}
Cw_p1_15 p1_15 vss {cwire}
Cw_p2_0 p2_0 vss {cwire}
Cw_p2_1 p2_1 vss {cwire}
Cw_p2_2 p2_2 vss {cwire}
Cw_p2_3 p2_3 vss {cwire}
Cw_p2_4 p2_4 vss {cwire}
Cw_p2_5 p2_5 vss {cwire}
Cw_p2_6 p2_6 vss {cwire}
Cw_p2_7 p2_7 vss {cwire}
Cw_p3_0 p3_0 vss {cwire}
Cw_p3_1 p3_1 vss {cwire}
Cw_p3_2 p3_2 vss {cwire}
Cw_p3_3 p3_3 vss {cwire}
Cw_p4_0 p4_0 vss {cwire}
Cw_p4_1 p4_1 vss {cwire}
Cw_n1_0 n1_0 vss {cwire}
Cw_n1_1 n1_1 vss {cwire}
Cw_n1_2 n1_2 vss {cwire}
Cw_n1_3 n1_3 vss {cwire}
Cw_n1_4 n1_4 vss {cwire}
Cw_n1_5 n1_5 vss {cwire}
Cw_n1_6 n1_6 vss {cwire}
Cw_n1_7 n1_7 vss {cwire}
Cw_n1_8 n1_8 vss {cwire}
Cw_n1_9 n1_9 vss {cwire}
Cw_n1_10 n1_10 vss {cwire}
Cw_n1_11 n1_11 vss {cwire}
Cw_n1_12 n1_12 vss {cwire}
Cw_n1_13 n1_13 vss {cwire}
Cw_n1_14 n1_14 vss {cwire}
Cw_n1_15 n1_15 vss {cwire}
Cw_n2_0 n2_0 vss {cwire}
Cw_n2_1 n2_1 vss {cwire}
Cw_n2_2 n2_2 vss {cwire}
Cw_n2_3 n2_3 vss {cwire}
Cw_n2_4 n2_4 vss {cwire}
Cw_n2_5 n2_5 vss {cwire}
Cw_n2_6 n2_6 vss {cwire}
Cw_n2_7 n2_7 vss {cwire}
Cw_n3_0 n3_0 vss {cwire}
Cw_n3_1 n3_1 vss {cwire}
Cw_n3_2 n3_2 vss {cwire}
Cw_n3_3 n3_3 vss {cwire}
Cw_n4_0 n4_0 vss {cwire}
Cw_n4_1 n4_1 vss {cwire}
.ends level_dac
