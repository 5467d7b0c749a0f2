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
   and 24 times at 100 mVppd at tt, ss and ff (clean-clone CI runs of commits
   a6e924f and ac0f874 alike). Where the difference comes from was not traced; the model
   samples the summer at the peak of its pulse and the transistor lane at the
   phase that its clock delay gives. The extra load moved the trained code up
   by one, and the 7 mV step of the level DAC then left no sample above it.

Fix
   The slicer step now takes each level code's threshold from an error
   slicer driven by an even summer, with the data slicer on the same nodes
   and each code on its own clock buffer, divider and flops as in the lane,
   at the summer's own output common mode. It measures codes 0 and 16, and
   reads the threshold as the summer's output at the rising ``ck0``
   midpoint. The lane bench's PRBS7 source rests at zero difference until
   its first bit. The design note "Error level step and the model's path at
   the top launch" gives what was tried.

   At tt the step gives a level step of 8.95 mV and a zero of 0.04 mV (7.00
   and 0 mV before). The ``lane`` bench on commit 494940e at tt
   (``signoff sim signoff/lane.toml lane --corner tt``, transistors) trained
   the level to code 12 (107.4 mV) at 100 mVppd and 16 (143.2 mV) at
   630 mVppd. The error slicer changed 74 and 25 times (8 and 0 on commit
   9523965), the lane's decisions put its threshold at ``ck0`` between 109.4
   and 116.5 mV and between 135.8 and 138.8 mV, and the lane ones' median
   was 113.5 and 127.8 mV. At 100 mVppd the level lies within one step of
   the median, and the threshold within about 5% of the trained level. At
   630 mVppd the level lies 15 mV (1.7 steps) above the median and the
   threshold 4% below the trained level. The even samples fitted on the bits
   give an offset of -0.1 mV at 100 mVppd, where the start from a run of
   zeros left -5.1 mV on commit 9523965. The ss and ff corners and the
   doubled wire loads were not rerun for this note.

Trace
   The trace reads the 100 mVppd PRBS7 runs of the clean-clone CI run of
   commit ac0f874 with the nominal wire loads (254 bits at each corner, 127
   of them even bits at the even summer, 64 of those ones), their training
   traces and the corner model files of that run. No circuit was simulated.
   Model figures come from the model files in NumPy, over 400 periods of
   PRBS7 (25344 ones) with the model's noise, and over the run's own 254 bits
   with the pulse taken over a 400 ns window. Lane figures are the summer's
   differential output (``sumep`` less ``sumen``) at each rising ``ck0``
   midpoint, and the error slicer's decision ``ee`` 150 ps later.

   The sign-sign loop votes only on the error samples of ones, so on the
   model it balances at the median of the ones' samples. The clock is not
   the cause. The bench places ``ck0`` on the lone bit's peak, and that peak
   lies within 1 ps of the model's pulse peak, where the model samples. Over
   that 1 ps the model's median moves by less than 0.3 mV. The lane's ones
   peak 4 to 6 ps before ``ck0`` and only 0.7 to 2.5 mV higher.

   ================================================  =======  =======  =======
   Figure                                            tt       ss       ff
   ================================================  =======  =======  =======
   Trained codes (AGC, tap, level)                   50/5/16  47/6/17  53/7/13
   Level step of the slicer step, mV                 7.00     6.52     7.80
   Trained level, mV                                 112.0    110.8    101.4
   Model balance, median of ones with noise, mV      114.2    108.5    107.0
   Model balance in level codes                      16.3     16.6     13.7
   Lane ones at ``ck0``, median, mV                  108.4    101.1    100.5
   Lane ones at ``ck0``, mean, mV                    107.6    100.6    99.6
   Lane ones at ``ck0``, rms spread, mV              9.8      11.1     11.2
   Lane ones at ``ck0``, 10th percentile, mV         93.9     88.0     83.1
   Lane ones at ``ck0``, 90th percentile, mV         118.7    113.2    113.7
   Lane ones at ``ck0``, lowest, mV                  85.2     75.8     74.5
   Lane ones at ``ck0``, highest, mV                 128.5    122.9    122.3
   Percentile of the trained level among the ones    66       77       55
   Ones that the error slicer called above           3        2        9
   Threshold at ``ck0`` from those decisions, mV     121.9    118.7    112.5
   (lower and upper bound)                           124.0    122.4    113.0
   Threshold at ``ck0`` over the trained level       1.098    1.088    1.112
   Model's sampling instant after launch, ps         1828     1833     1823
   ``ck0`` from the model's pulse peak, ps           -0.8     +0.2     +0.1
   Peak of the lane ones' median from ``ck0``, ps    -4       -6       -4
   ================================================  =======  =======  =======

   The trained level sits in the upper middle of the ones, but the error
   slicer acts as if its level were about 10% higher. Within 5 ps of the
   ``ck0`` midpoint the summer's output shrinks toward zero for ones and
   zeros alike (at tt the ones' median falls from 108.4 to 94.9 mV and the
   zeros' from -117.1 to -97.7 mV), as the slicers' input pairs turn on. The
   decisions agree with the nominal level only when the summer is read 6 ps
   (tt), 9 to 10 ps (ss) and 4 ps (ff) after the midpoint. The slicer step
   measures the threshold with a staircase through 320 ohm and only the
   error slicer on it, while in the lane the summer's own load drives the
   node and the data slicer fires on the same edge. Which of the two sets
   the difference was not separated. The earlier reading at 5 ps after
   ``ck0`` (95.5 mV with the doubled loads) fell inside this shrinking.

   The lane run starts from an operating point with the source at the zeros'
   level, so the channel's low-frequency shelves still carry that run of
   zeros through the 20 ns of compared bits. The model, and the logic's
   plant, take the pattern as always running. On the model the run's own
   bits after a run of zeros give the ones a median 5 to 7 mV lower, and the
   first 16 ones 11 to 14 mV lower than the last 16. The lane's even samples, fitted
   by least squares to the bits, give a main cursor of 112.8, 106.0 and
   104.3 mV against the model's 113.8, 108.0 and 106.5 mV on the same bits,
   and an offset of -5.2, -5.5 and -4.7 mV against -0.7 mV, which is that
   wander.

   The table splits the distance from the lane ones' median to the
   threshold that the error slicer shows at ``ck0``. The parts add up to
   the total within rounding.

   ================================================  =======  =======  =======
   Part, mV at the summer at ``ck0``                 tt       ss       ff
   ================================================  =======  =======  =======
   Error slicer in the lane over the slicer step     +11.0    +9.8     +11.4
   Lane start from a run of zeros                    +5.2     +5.6     +6.9
   Model against the lane on the same bits (gain,    +0.6     +1.7     -0.3
   cursors, limiter, noise)
   Sampling phase                                    0        0        0
   Loop's stop within its dither (code less          -2.2     +2.3     -5.6
   balance)
   Total, threshold less the lane ones' median       14.5     19.4     12.3
   ================================================  =======  =======  =======

   The limiter is in both sides. It trims the model's median from 117.6 to
   114.6 mV at tt, and any error in it falls in the model row. A loop on the
   lane's own error slicer would have settled near code 14, 14 and 12 (99,
   93 and 90 mV), and near 15, 15 and 12 in a lane whose pattern had always
   run. The doubled wire loads lifted the code to 17 at tt, a threshold near
   131 mV at ``ck0`` if the same 10% holds there, and no sample reached it.

   The smallest fix has two parts. The slicer step should drive the error
   slicer's main inputs from the even summer with the data slicer on the
   same nodes and the same clock, so that ``level_dac_lsb_mv`` and
   ``level_dac_zero_mv`` carry the lane's 9 to 11% (a step near 7.7, 7.1
   and 8.7 mV). The PRBS7 source of the lane bench should rest at zero
   difference before the first bit, as the lone bit's source already does.
   On the model that start moves the ones' median to 114.2, 108.2 and
   107.0 mV, within 1.2 mV of a pattern that always ran. To check the fix,
   run the ``lane`` bench at tt, ss and ff and read the waveforms as above.
   The threshold at ``ck0`` over the trained level should come within 2% of
   1, the trained level within one step of the lane ones' median, and the
   error slicer should change on the order of 30 times or more in the
   254 bits.

Rerun with the threshold step
   ``tclsh scripts/wireload.tcl --benches lane --corners tt`` on commit
   14ae28f (schematic, ``cwire`` 0.3 fF, the uncommitted changes being
   documents only) trained to AGC code 54, tap 5 and level 15 at 100 mVppd
   and to AGC code 0, tap 11 and level 17 at 630 mVppd. The slicer step gave
   a level step of 8.89 mV and a level gain of 1.27. Both PRBS7 runs carried
   their bits without error (254 and 127 bits). The error slicer changed 46
   times at 100 mVppd and 25 times at 630 mVppd, and the error pairing
   matched all 28 checked samples at 100 mVppd (1 mismatch in 15 at
   630 mVppd, where no row pairs them). The bench cost 1375 CPU seconds.

   Two rows missed. ``agc_regulates_630`` missed as it does with the nominal
   loads (the training ends at code 0). ``agc_flip`` gave 2 codes against
   at most 1, because the detector's majority did not flip within the checked
   codes 53 to 55 around the trained 54: at code 53 two of three strobes
   still called the level too large, with 12.8 mV of margin.
