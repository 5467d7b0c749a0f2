Blocks bench stopped at two crossings
=====================================

The first ``make crossed`` run on commit 0878bb1 (with the batch scripts not
yet committed) stopped the ``blocks`` bench at two of its five crossings,
before the model was built, so neither printed a statistical eye.

ss, -40 C, 0.665 V, passives high
   The error slicer's threshold step (``clocked_threshold``) stopped with "the
   threshold lies outside the staircase". Its first staircase spans
   ±30 mV over the summer's gain at code 0 and 0.5 to 1.5 times the level
   at the probe code, and one of the two thresholds fell outside.

ff, -40 C, 0.735 V, passives high
   The summer's limiter fit (``model_limit``) stopped with "the smallest
   pulse is already limited". The CTLE and summer give a pulse gain of 4.4
   there against 3.0 at tt, and limit at 218 mV, so the 10 mV pulse gave
   43.9 mV, just over the fifth of the limit that the fit takes as small
   signal.

Both are faults of the bench's ranges, not of the circuits.

Fix
---

A first staircase that misses a threshold is run again at twice its span
about the same centre, at most twice, and the bench prints a line when it
does. The limiter's pulse train starts with a 5 mV pulse, which gives about
a tenth of the limit at that crossing. Both changes are in commit 3b18882.
Run on 0878bb1 with the staircase change alone (ss) and with both (ff), the
bench ran to its end at both crossings and met every row that it measures
there:

========================  =============  =============  =================
Crossing                  Staircase      Eye, mV        Timing margin, UI
========================  =============  =============  =================
ss, -40 C, 0.665 V        widened once   87.5           0.188
ff, -40 C, 0.735 V        not widened    100.9          0.176
========================  =============  =============  =================

The figures come from the model that the ``blocks`` bench builds from the
schematic's block figures (statistical eye, no bits simulated), with the
commands::

   signoff sim signoff/lane.toml blocks --corner ss --at temp=-40 --at vdd=0.665 --at rscale=1.2 --at cscale=1.1 --out build/crossed/blocks-ss_cold-fix
   signoff sim signoff/lane.toml blocks --corner ff --at temp=-40 --at vdd=0.735 --at rscale=1.2 --at cscale=1.1 --out build/crossed/blocks-ff_passives-fix

The results file ``doc/results/crossed.txt`` comes from a later whole run of
``make crossed``.
