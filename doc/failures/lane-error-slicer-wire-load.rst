Error slicer never changed at tt with every wire load doubled
==============================================================

Seen
   ``make wireload`` on commit 1dc1a24 ran the ``lane`` bench at tt with
   every wire load doubled. The logic trained on the model to AGC code 50,
   tap 5 and level code 17 (119 mV, against 16 with the nominal loads). Both
   PRBS7 runs carried their bits without error (254 bits at 100 mVppd, 127 at
   630 mVppd) and printed their eyes, but the error slicer did not change once
   in either run. The bench then stopped in the error pairing of the 100 mVppd
   run, which the rows ``err_pairing`` and ``err_checked`` need, so those rows
   and ``agc_flip`` were not measured there. An earlier run of the same study
   on commit 118b938 stopped the same way.

Cause
   The even summer's samples of a one, read from that run's waveforms at
   5 ps after each rising ``ck0`` edge, have a mean of 95.5 mV, a 90th
   percentile of 111.7 mV and a largest value of 119.3 mV, so the trained
   level of 119 mV lies at the very top of the swing. A sign-sign loop on
   the transistors would have settled near the middle of that spread. The
   level that the logic trains on the model lies high against the transistor
   lane's samples: with the nominal loads the error slicer changed only 8, 4
   and 24 times at 100 mVppd at tt, ss and ff (clean-clone CI run of commit
   a6e924f). Where the difference comes from was not traced; the model
   samples the summer at the peak of its pulse and the transistor lane at the
   phase that its clock delay gives. The extra load moved the trained code up
   by one, and the 7 mV step of the level DAC then left no sample above it.

Fix
   None yet. The model's data level should come from the summer's samples at
   the lane's own clock phase, or the level's training should be checked on
   the transistor samples. The case stands in the wire-load study's results
   and in the pending list.
