Level DAC too slow to settle
============================

Seen
   In a development deck at tt that ramps the supply of ``level_dac`` at
   code 17, the level reached its final value within 0.5 mV only after
   106 ns. A lane run of about 30 ns would have compared its error samples
   against a level that was still moving.

Cause
   The first cut held refp and refn on 1 pF reservoirs, fed through five
   2-fin switches of the selector tree, which with the string gave a time
   constant near 15 ns.

Fix
   The reservoirs are 100 fF and the switches 4 fins. The same deck settles
   in 5.6 ns. The error slicer's 320 ohm level inputs keep its kickback off
   the smaller reservoirs, and the threshold bench still sees a monotonic
   staircase.
