Slicer decisions leaned on the previous one
===========================================

Seen
   In ``clocked_slicer.sp`` at tt, the slicer fed with ±2 mV (differential)
   held q at 0 for both signs of the input. The 20 mV slicer in the same deck
   worked.

Cause
   The SR latch was a pair of NAND gates driven straight from the StrongARM
   outputs. The input capacitance of a NAND gate depends on the state that the
   latch holds, so the two StrongARM outputs were loaded unequally according
   to the last decision. That gave the comparator a memory of more than 2 mV.

Fix
   Each StrongARM output now drives a small inverter, which is reset with it
   on every clock. The inverters drive an SR latch whose outputs are pulled
   up and down by the set and reset signals, with weak keepers. The ±2 mV
   case now resolves in both signs, and the deck repeats each sign twice so
   that a memory of either sense shows. The latch also became faster (q from
   StrongARM output in 13.8 ps against 21.7 ps with a NOR latch).
