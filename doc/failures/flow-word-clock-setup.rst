Word clock setup miss with regular-threshold cells
==================================================

Seen
   In the first runs of ``tclsh flow/flow.tcl`` with the kit's default
   regular-threshold cells, the path from the AGC integrator's code history
   to its lock check (``integrator.averaging``) took 1.70 ns at the slow
   corner with the 5% derate, against the word clock's 1.28 ns period. Timing
   repair after the tree stayed at -486 ps worst slack over 40 iterations,
   with 38 endpoints failing (the PRBS error counter among them).

Cause
   The lock check takes the spread of the last 16 codes through a maximum and
   a minimum tree and compares it with the lock band in one word clock, about
   25 cells deep. The slow library of the regular cells is too slow for that
   depth at 781.25 MHz.

Fix
   The flow uses the kit's super-low-threshold cells (``ASAP7_USE_VT =
   SLVT``). Timing repair then found no setup violation after the tree, and
   the flow bench (``signoff sim signoff/lane.toml flow``, commit b3ef88f)
   read a worst setup slack of 0.091 ns at the slow corner and 0.173 ns at the
   fast one, with the 5% derate. The RTL was not changed.
