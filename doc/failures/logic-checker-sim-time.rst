Checker slowed the logic simulation
===================================

Seen
   Icarus took 1.4 s of CPU for 12.8 µs of ``rx_logic`` with a plain clock
   and no cocotb, about 140 µs a word clock. A training at 100 mVppd with its
   PRBS window runs for about 2.6 µs, and the bench runs several.

Cause
   The PRBS7 checker predicted and counted its 16 bits in an ``always_comb``
   loop that wrote a mismatch vector bit by bit and read it back. Icarus woke
   the block again for each bit that it wrote. A popcount function in a
   continuous assignment was slower still.

Fix
   The mismatch is one vector expression, and the two counts use
   ``$countones``, which Yosys also maps. The same run takes 0.63 s, and the
   whole logic bench about 17 s of CPU.
