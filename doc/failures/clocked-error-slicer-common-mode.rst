Error slicer level gain moved with common mode
==============================================

Seen
   In ``clocked_threshold.sp`` at ff, with the main inputs at 0.5 V, the
   threshold at level code 31 lay above 160 mV, where tt gave 103 mV. The
   first level DAC had one wiper, so its common mode also rose with the code
   (0.45 V at code 0, 0.50 V at code 31 at tt, 0.53 V at ff).

Cause
   When the clock rises, the input devices start near threshold, so the two
   pairs do not add linearly. The pair whose common mode sits higher takes
   most of the shared tail current, and 25 to 30 mV of difference between the
   level pair and the main pair moved k by a third to a half.

Fix
   The level DAC now has two wipers that move symmetrically about a centre
   tap at 5/7 of vdd, so its common mode is the same at every code (0.500 V at
   tt). The two pairs of the error slicer have separate tails, which brought
   k at ff from above 1.5 to 1.33 with the main inputs at 0.5 V. The
   remaining dependence is on the difference between the summer's output
   common mode and 5/7 of vdd, so the bench measures the threshold with the
   main inputs at the summer's measured common mode.
