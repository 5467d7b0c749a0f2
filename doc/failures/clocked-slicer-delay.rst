Slicer slower than the DFE loop allows
======================================

Seen
   The first slicer, with a 32-fin tail and a NAND SR latch of 4 and 6 fins,
   took 32.9 ps from clk to q at 20 mV with 3 fF of load in the development
   deck at tt, against 30 ps for the StrongARM and the latch together.

Cause
   The tail limited how fast the 192-fin pair discharged its large x nodes,
   and the small latch was slow into the tap pair's gates.

Fix
   The tail is 48 fins and the latch was rebuilt with buffered set and reset
   inputs and driven pull-ups (see the note on the slicer's memory). The
   clocked_slicer deck gives 28.7 ps at tt for the slower polarity.
