Back end operating point did not converge
=========================================

Seen
   ``clocked_clock.sp`` at tt stopped with "Transient op failed, timestep too
   small" once the six demux12 loads were attached to ``clkdiv``. After bleed
   resistors were added to ``clkdiv``, the same deck still failed at ff, and
   so did any deck with several dff or demux12 instances.

Cause
   Every latch that holds at DC is a loop with three solutions, and with tens
   of them the operating point search found none. At tt the second divider
   stage was the one that failed.

Fix
   Each divider stage's slave node in ``clkdiv`` has a 1 Mohm bleed to vss,
   which fixes the tt case. Every deck of the clocked benches also ramps its
   supplies from 0 to vdd over the first 100 ps, so the operating point is
   solved with no supply and the latches power up into some state. The lane's
   decks need the same ramp, or they will fail at ff.
