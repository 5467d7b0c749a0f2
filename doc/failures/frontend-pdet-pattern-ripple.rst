Detector ripple at the pattern period
=====================================

The first ``pdet`` filtered the squarer current with one pole at its output,
26 kohm and 385 fF. The output resistance of the mirror and of the rest
current source lies in parallel with that resistor, so the pole sat near
3.7 ns rather than 10 ns. The squarer current carries a ripple locked to the
PRBS7 period of 10.16 ns, because the channel leaves long runs at full swing
and fast toggles small. Its fundamental at 98 MHz alone is about 1.2 dB of
input level, and the second and third harmonics are as large. The output
kept 24 mV peak to peak of it at 200 mVppd and tt, about 5 codes.

The ``pdet`` step strobed at exactly three pattern periods and averaged
``vdet`` over whole periods, so its threshold hid the ripple. The logic
strobes every 32 ns, which walks 1.52 ns through the pattern at each decision,
so in the lane the decision at a fixed code changes with the pattern's phase.

The fix filters the current in three mirror nodes in a loop, each node a
diode with its own capacitor. A copy of the third node's current returns to
the first with a loop gain of one, which gives a complex pole pair with a Q
near one, and the output node adds a fourth pole. The step now strobes the
detector every 32 ns as the lane does and takes the threshold as the mean of
``vdet`` just before each strobe. It also prints the slope, the ripple over
the strobe instants, that ripple in codes, and the settling time after a
3 dB step of the input level, measured against the settled pattern-locked
form of ``vdet`` so that the ripple itself does not count as settling.

The pole time constants follow the diodes' gm and the kit capacitors, which
spread by about 2.4 times between ss and ff. The settling at ss and the
ripple at ff therefore bound the capacitors together. At ss the detector
settles in 31.3 ns, inside the 32 ns between decisions, and at ff the ripple
is still 1.27 codes, so the fix does not yet hold the ripple below one code
at every corner. A pole set by a resistor would spread by 1.83 times. A
weak-inversion chain on a PTAT current cut the gm spread between ss and ff
from about 2.0 to 1.6 in an operating-point check, which was not carried
further. The slope fell from 8.95 to 7.07 mV/dB at ss and from 14.6 to
12.3 mV/dB at tt.

.. list-table:: ``pdet`` step, 200 mVppd of channel-shaped PRBS7
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - Ripple at the strobe instants, mV
     - 23.9
     - 1.31
     - 12.6
     - 0.17
     - 44.3
     - 8.49
   * - Ripple, codes
     - 4.92
     - 0.32
     - 5.06
     - 0.09
     - 5.88
     - 1.27
   * - Slope, mV/dB
     - 14.6
     - 12.3
     - 8.95
     - 7.07
     - 20.7
     - 18.3
   * - Threshold ``vref``, V
     - 0.436
     - 0.442
     - 0.405
     - 0.370
     - 0.464
     - 0.490
   * - Settling after 3 dB, ns
     - 10.7
     - 19.4
     - 14.0
     - 31.3
     - 8.5
     - 12.8
   * - Supply, mA
     - 0.143
     - 0.157
     - 0.130
     - 0.139
     - 0.167
     - 0.186

The figures come from the ``pdet`` step alone, run at each corner with the
block netlists of the baseline run and its mean AGC step, in
``build/pdet_dev/old_<corner>`` and ``build/pdet_dev/new_<corner>``.
