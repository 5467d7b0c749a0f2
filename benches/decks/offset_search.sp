* summer and slicer samples on input staircases

.include "{{root}}/benches/sub/bias_cgm.sp"
.include "{{cells}}"

* The summers and the bias are powered from the start, so the operating point
* settles them. The slicers ramp up from zero, which leaves no latch state to solve.
vsupply vdd 0 {vdd}
vslicer vddsl 0 pwl(0 0 100p {vdd})

* half-rate clock with 15 ps edges, each sample's clock behind its own 50 ohm
vck ck 0 pulse(0 {vdd} 100p 15p 15p 65p 160p)

* held levels for taps, feedback, error level and the tap-pair loads on q and qb
vlow low 0 0
vhigh high 0 {vdd}
vlevel level 0 0.5
vtail tail 0 0.25
vload load 0 0.5

.include "{{samples}}"

.control
set wr_singlescale
set wr_vecnames
tran 0.5p {{stop}} 0 {{step}}
wrdata {{wavefile}} {{vectors}}
.endc
