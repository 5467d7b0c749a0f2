Error slicer steered fully at the top level
===========================================

Seen
   With the level DAC's span raised to 0.31 of vdd, the slicer step failed at
   two corners. At ff the threshold at code 31 lay above 341 mV, 1.5 times
   the DAC's 228 mV, and at ss the decisions on the staircase near 205 mV
   changed more than three times. With the DAC centred at 5/7 of vdd the
   step ran, but k was 0.92 at ss and 1.12 at ff.

Cause
   A pair of 192 fins on a 40-fin tail sends all of its tail current to one
   side well below 200 mV. At the threshold the main pair and the level pair
   are both steered fully against each other, so the decision compares the
   two tail currents, which move with each pair's common mode, and the gain
   from the inputs to the decision falls to almost nothing. At the old top
   level of about 110 mV the pairs were not yet fully steered.

Fix
   Each pair of ``error_slicer`` is degenerated. Every input device has its
   own 20-fin half tail, and a resistor of 400 ohm (times rscale) joins the
   two sources. At ff, with the string of 50 uA, the gain k at code 31 was:

   ==============  ======
   Resistor, ohm   k
   ==============  ======
   none            > 1.5
   200             1.15
   400             1.07
   800             1.04
   ==============  ======

   400 ohm was kept because 800 ohm pulled k at ss from 0.99 to 0.96. With
   the final DAC, k is 1.000, 0.980 and 1.061 at tt, ss and ff, and the
   threshold at code 16 lies within 0.3 of a step of the line through codes
   0 and 31 at every corner.

   The degeneration costs about 1 ps of clock to output at 15 mV, from 29.3
   to 30.3 ps at tt, 39.5 to 40.7 ps at ss and 21.9 to 22.7 ps at ff, and
   ``capture_retime_error_setup_ps`` at tt fell from 35.1 to 34.4 ps. The
   resistors also add loss to the summer's load, so ``summer_tau_ps`` rose
   from 7.45 to 7.59 ps at tt, from 7.86 to 7.99 ps at ss and from 7.16 to
   7.32 ps at ff, against the budget of 8 ps.
