Error level step outside its span at ff
=======================================

On commit 14ae28f the ``lane`` bench stops in its ``slicer`` step at ff, with
the nominal wire loads and with every wire load doubled, before it trains or
runs a PRBS7 deck. Every row of the bench is then left unmeasured at ff. The
step's first staircase for level code 16 spans 0.5 to 1.5 times the DAC's
level at the summer's input, and the error slicer never decided a one on it,
so ``clocked_measure`` reported that the threshold lies outside the staircase.

Cause
-----

At ff the level DAC gives 117.6 mV at code 16 and the summer's gain is 2.38.
The staircase's top step put 155.8 mV at the summer's output, because the
summer compresses 1.5 times the level at its input to 1.32 times at its
output. A copy of the step's deck from the nominal run, with the code 16
staircase widened to 30 to 150 mV at the summer's input, found the threshold
between 155.2 and 170.8 mV at the output (73.6 to 84.5 mV at the input).
That is 1.32 to 1.45 times the DAC's level at the output, against 1.28 at tt.
The doubled wire loads move the staircase's output by less than 0.4 mV.

Fix
---

A first staircase that misses a threshold now runs again at twice its span
about the same centre, at most twice (commit 3b18882, design note "Blocks
bench stopped at two crossings"). The step still measures the threshold,
so a level gain far from 1 is carried into the model rather than clamped.
On commit fd72805 the lane bench at ff widened the staircase once and ran to
its end with nominal and with doubled wire loads, and found a threshold of
1.38 times the DAC's level at the summer's output (``error_slicer_ref_gain``
in the ``blocks`` bench at ff on commit 181e37e). The error slicer changed
68 and 19 times at 100 and 630 mVppd with nominal loads.

Runs: ``signoff sim signoff/lane.toml lane --corner ff`` and the same with
``--at cwire=0.3e-15``, schematic, commit 14ae28f (stopped), and the same on
commit fd72805 (ran to the end).
