Summer output pole with the latched slicers
===========================================

The first ``summer`` had 300 ohm loads, 100 ohm of degeneration and 0.5 mA a side. Its output time constant with an 18 fF estimate of the slicer load was 8.0 ps, but the ``frontend_summer`` deck at tt, with the real ``slicer`` and ``error_slicer`` on the output and their clock held high, gave 9.9 ps against the budget of 8 ps. The summer's own drains account for 2.8 ps, and each StrongARM input pair adds about 3.5 ps once it has latched, because its 192-fin devices then sit in triode with their whole gate capacitance on the input.

The loads were lowered to 225 ohm and the degeneration to 15 ohm, which keeps the gain at 2 or above, and the tails were raised to about 0.55 mA a side. A 35 ohm resistor shared by both loads pulls the output common mode down without adding to the differential load. The same deck now gives 7.4 ps at tt and 7.9 ps at ss.

On the smaller load the full-scale tap fell to 52 mV at tt. The operating point showed 110 mV across the 16-fin sign switch, which left the tap cells with 0.1 V and cut their current. The sign switches are now 48 fins, and the full-scale tap is 59 mV at tt and 57 mV at ss.
