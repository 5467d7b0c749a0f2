Detector squarer without curvature
==================================

The first ``pdet`` biased its two squarer devices (one fin each) directly from the input common mode of 0.5 V, with a replica device at the common mode subtracted through PMOS mirrors. A DC sweep in a development deck at tt (input common mode 0.45, 0.5 and 0.55 V, differential 0 to 200 mV) showed ``vdet`` moving by less than 10 mV, and at 0.5 V it even fell with the input. The common mode moved it by 40 mV, far more than the signal did.

At 0.5 V of gate voltage an ``nmos_lvt`` fin is velocity-saturated, and its drain current is close to linear in the gate voltage (16, 21 and 26 uA a fin at 0.45, 0.5 and 0.55 V), so the two halves of the squarer cancel instead of adding a term in the square of the input. The fix AC-couples the input (100 fF and 100 kohm a side) onto a gate bias taken from a diode at 0.5 uA a fin, so the squarers work in weak inversion, where the current is exponential in the gate voltage. This also removes the common mode from the result, and the replica went away. With a 200 mVppd square wave at tt the output then rose by 130 mV.

A second cut placed a 20 kohm series filter behind the 25 kohm output load with 500 fF, which gave a time constant near 22 ns rather than 10 ns, and the ``frontend_pdet`` deck at tt, then run on a first-order stand-in for the channel, reported that ``vdet`` had not settled over its last PRBS7 period. The filter is now the output load itself. A mirror of the weak diode takes two thirds of the rest current from it, which triples the slope, and the load is 26 kohm with 385 fF. The ``frontend_pdet`` deck at tt now gives 0.382, 0.436 and 0.540 V for 100, 200 and 400 mVppd of channel-shaped PRBS7.
