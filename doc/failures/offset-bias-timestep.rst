Offset run stopped on the bias generator
========================================

At ff, the coarse run of the fourth group of 25 samples stopped at 765 ps
with "Timestep too small" on ``xbias0.vbn``, the diode node of the first
constant-gm generator in the deck. The three groups before it had run at the
same corner with the same 4 ps step limit. The same deck ran through at a 3 ps
and at a 2 ps limit, and also at 4 ps once each summer's reference net carried
its wire load. The stop is therefore numerical and not a fault of the samples.
The strobe bench stopped in the same way on the same node of its own
generator.

Every reference net of the offset decks now carries ``cwire``, as every other
net does. A search deck that still stops on a timestep too small runs once
more at half its step limit, and the first log is kept beside the second as
``run_first.log``.
