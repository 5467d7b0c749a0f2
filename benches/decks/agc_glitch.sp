* wiper glitch across the major carry, code 31 to 32 and back
.option rshunt=1e10

.control
tran 2p 6n 0 2p
meas tran vc1_at31 find v(vc1) at=0.9n
meas tran vc1_at32 find v(vc1) at=3.4n
meas tran vc1_back find v(vc1) at=5.9n
meas tran vc2_at31 find v(vc2) at=0.9n
meas tran vc2_at32 find v(vc2) at=3.4n
meas tran vc2_back find v(vc2) at=5.9n
meas tran peak_vc1_up_max max v(vc1) from=1n to=3.4n
meas tran peak_vc1_up_min min v(vc1) from=1n to=3.4n
meas tran peak_vc1_down_max max v(vc1) from=3.5n to=5.9n
meas tran peak_vc1_down_min min v(vc1) from=3.5n to=5.9n
meas tran peak_vc2_up_max max v(vc2) from=1n to=3.4n
meas tran peak_vc2_up_min min v(vc2) from=1n to=3.4n
meas tran peak_vc2_down_max max v(vc2) from=3.5n to=5.9n
meas tran peak_vc2_down_min min v(vc2) from=3.5n to=5.9n

* extremes again without their times, for the figure parser
echo "vc1_up_max = $&peak_vc1_up_max"
echo "vc1_up_min = $&peak_vc1_up_min"
echo "vc1_down_max = $&peak_vc1_down_max"
echo "vc1_down_min = $&peak_vc1_down_min"
echo "vc2_up_max = $&peak_vc2_up_max"
echo "vc2_up_min = $&peak_vc2_up_min"
echo "vc2_down_max = $&peak_vc2_down_max"
echo "vc2_down_min = $&peak_vc2_down_min"
.endc
