Error slicer level gain far above 1
===================================

Seen
   In ``clocked_threshold.sp`` at tt, with the level DAC at code 31 (102 mV
   between refp and refn), the error slicer still decided 0 at 149 mV on its
   main input, so k was above 1.46 against about 1 by design.

Cause
   At each rising edge the tail pulls the common source node down, and the
   gate capacitance kicks both input pairs. The main inputs come through the
   summer's 320 ohm load and sagged by about 40 mV, while the level inputs sat
   on the DAC's 1 pF reservoirs and moved by 1 mV. The level pair therefore
   carried more of the tail current than the main pair.

Fix
   The level inputs pass through 320 ohm (times rscale) inside
   ``error_slicer``, so both pairs see the same source resistance and sag
   alike. k is now 1.007 at tt.
