Level DAC range below the main cursor
=====================================

Seen
   The slicer step of the blocks bench put the error slicer's threshold at
   level code 31 at 112.2 mV at tt, 105.6 mV at ss and 125.6 mV at ff,
   referred to the summer output. The lone bit's main cursor at the summer
   is 106.0 to 114.4 mV at 100 mVppd launch and 123.8 to 137.5 mV at
   630 mVppd, so the level code ran to 31 and clamped there, and the error
   sign stayed biased.

Cause
   The string gave 1.825 mV a tap, 0.162 of vdd between refp and refn at
   code 31. That covers the plan's main cursor of about 70 mV at the summer,
   but not the cursor that the lane measures.

Fix
   ``circuits/level_dac.py`` now writes the netlist. The taps are 35 ohm on a
   7 kohm string, so code 31 gives 0.31 of vdd, and the centre tap sits at
   0.775 of vdd, the summer's output common mode at tt. The wider span first
   broke the error slicer's threshold (see the note on full steering).

   With the wider span refp and refn no longer move alike after power-up,
   so their difference no longer hides their own settling. With a 50 uA
   string and 4-fin switches the level at code 17 took 10.8 ns to come
   within 0.5 mV at tt. A 100 uA string and 8-fin switches bring that to
   5.9 ns, and the current of both DACs stays below 0.25 mA at every corner.

   At ff the kickback on the reservoirs leaves the level about 9 mV above
   its DC value at the sampling edge, which is most of the gain of 1.06
   there. The bench measures that gain, so the step it reports includes it.

   ====================================  ======  ======  ======  ======  ======  ======
   Figure                                Before                  After
   ------------------------------------  ----------------------  ----------------------
   \                                     tt      ss      ff      tt      ss      ff
   ====================================  ======  ======  ======  ======  ======  ======
   ``level_dac_max_mv``                  112.2   105.6   125.6   217.0   202.0   241.8
   ``level_dac_lsb_mv``                  3.62    3.41    4.05    7.00    6.52    7.80
   ``error_slicer_ref_gain``             0.991   0.983   1.057   1.000   0.980   1.061
   Level common mode, V                  0.500   0.475   0.525   0.542   0.515   0.570
   Top over the largest main cursor      0.83    0.77    1.01    1.61    1.47    1.95
   Power-up to code 17, to 0.5 mV, ns    5.8     10.2    6.1     5.9     8.4     4.0
   Code 17 to 31, to 0.5 mV, ns          6.4     9.7     4.0     4.0     6.0     2.6
   String current, uA                    50      40      66      100     79      131
   ====================================  ======  ======  ======  ======  ======  ======
