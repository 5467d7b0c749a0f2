Tap loop without a gradient at 630 mVppd
========================================

Seen
   Case (b) of the logic bench trains at 630 mVppd to DONE with no PRBS
   error, but the tap ends at 2 against a target of 31 (h1 over the tap step
   is 39.5, beyond the tap DAC). At 100 mVppd the level loop ends within two
   codes of its target, but at its rail: h0 over the level step is 31.23.

Cause
   With the example model the AGC rails at its gain floor at 630 mVppd, and
   the main cursor at the summer is 225 mV. The level DAC tops out at
   31 × 3.65 = 113 mV, so the error slicer says "above" for 92.5 % of the
   paired ones with the tap near 0, and for all of them with the tap at 31.
   The tap's vote is then +1 after every 1 and mostly -1 after every 0, a
   drift of about +0.15 a sample, and the loop meets its four reversals
   while it still wanders near 0. This is review finding L2 seen from the
   logic.

Fix
   None in the logic, which can learn nothing from an error sample that
   never changes. The level range must reach the largest main cursor over
   corners and launches (L2). Case (b) keeps its tap check and stays a
   listed miss until a model with that range replaces the example.
