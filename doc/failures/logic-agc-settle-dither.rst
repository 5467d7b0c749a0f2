AGC settling judged against a dithering gain
============================================

Seen
   ``python3 -m sunward_rx.agcloop settle`` on the example model gave
   ``agc_settle_us`` of 4.98 against the specification's 2 µs. In the worst
   of seeds 1 to 5 the step from 100 to 630 mVppd settled in 1.52 µs and the
   steps between 250 and 630 mVppd in 0.69 µs, but the steps down to
   100 mVppd and from 100 to 250 mVppd took 4.2 to 5.0 µs.

Cause
   The figure is the time after which the gain stays within 1 dB of its
   mean over the last microsecond. In tracking the integrator kept the
   acquisition rule of one code a decision, and around balance the code
   dithered over about six codes (49 to 54 at 100 mVppd), because the
   example detector's decision is uncertain over ±2 codes. At 0.333 dB a
   code the gain moved by up to 0.87 dB from balance. The mean over one
   microsecond holds only 31 decisions and lands up to half a code from
   balance, so a single late excursion left the 1 dB band of that mean and
   restarted the count.

Fix
   Tracking now has its own rule. A vote counter adds one for "too small"
   and takes one for "too large", and the code steps only when the count
   reaches +2 or -2, which then clears it. A detector that is right 85 % of
   the time one code from balance rarely gives two net votes the wrong way,
   so the dither narrows. To still follow a launch step, four consecutive
   vote steps in the same direction switch the integrator to one step a
   decision, and the first decision the other way returns it to the votes,
   with the count at zero. A 16 dB step then takes 8 decisions for the
   first four codes and one decision for each code after.

   The ``settle`` command now also prints ``agc_dither_db``, the largest
   distance of the gain from its final mean once the gain has first reached
   that mean, so the approach is left out.

   ==================  ====================  ====================
   Seeds 1 to 5        One code a decision   Votes and fast mode
   ==================  ====================  ====================
   ``agc_settle_us``   4.98                  1.71
   ``agc_dither_db``   1.10                  0.73
   ==================  ====================  ====================

   The steps of 16 dB (100 to 630 mVppd and back) are now the slowest, at
   1.68 and 1.71 µs, against 1.52 µs before, because the first four codes
   need two decisions each.
