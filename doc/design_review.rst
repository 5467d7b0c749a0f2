Design review
=============

The plan of the lane was reviewed before any circuit was drawn. Each finding
below was worked by hand through a concrete case, and the plan was changed
before the first cut of the blocks. The second table holds cases from a
second reading of the plan, each checked by the shortest simulation that
shows it. A run named in the last column is a bench of ``signoff run
signoff/lane.toml``, or a step of one, at the corners given. "Not yet run"
means that the part that would show it is not built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - One wiper counted up and the other down the string. Both VGAs degenerate
       with NMOS triode devices, so the two gains cancelled, the 64 codes spanned
       about 2 dB, and on half the codes the integrator stepped the wrong way.
     - Serious
     - Both wipers rise with the code, ``vc2``'s taps lag ``vc1``'s, and unequal
       segments straighten the cascade in dB.
     - ``blocks`` step ``vga``: gain at all 64 codes and ``vga_monotonic``, at
       tt, ss and ff (row ``vga_monotonic``).
   * - R2
     - At least 20 dB over 63 steps of at most 0.35 dB leaves a window of 20.0 to
       22.05 dB at every corner. A constant-swing bias moved the range by 2 to
       6 dB between ss and ff.
     - Serious
     - Constant-gm bias in the bench, the string hung from a replica of the VGA
       source node plus one triode threshold with a fixed I·R span, 21 dB at tt.
     - ``blocks`` step ``vga``: ``vga_gain_range_db``, ``vga_max_step_db`` and
       ``vga_linearity_db`` at tt, ss and ff (rows ``vga_gain_range``,
       ``agc_step``, ``vga_db_linearity``). The first fix did not hold at
       0.7 V (17.55 dB at ss, a largest step of 0.403 dB at ff). The DAC now
       sets gain through replica servos (design note "AGC range at the slow
       corner"), and both rows are met at tt, ss and ff in the clean-clone CI
       run of ac0f874.
   * - R3
     - With the top of the range lower at ss, a 100 mVppd launch needed more gain
       than the VGAs had, the code ran to 63 and training timed out. A fixed
       ``vref`` moved the target with the detector's gain.
     - Serious
     - The window of -10 to +11 dB at tt, held over corners by R2's measures, and
       ``vref`` set at each corner from the detector's own block bench.
     - ``lane`` step ``chain`` prints the code needed and chosen at each corner
       (``lane_agc_need_db``, ``lane_agc_code``). The model's AGC loop from 100
       and 630 mVppd is not yet run.
   * - R4
     - The first offset budget gave 9.9 mV at tt and 10.5 to 11 mV at ss, where
       the summer's gain fell with temperature.
     - Serious
     - Slicer input pairs of 192 fins a device, the summer's gain held at 2 by
       the constant-gm bias, a budget of 8.9 mV at 3 sigma.
     - ``offset`` bench, 100 samples a corner, through ``signoff sim`` on
       commit 6cc99ea: 8.35, 8.63 and 8.21 mV mean plus three sigma at tt, ss
       and ff, with the summer's gain of 2.24, 2.03 and 2.38 beside it.
   * - R5
     - The divided clocks follow ``ck0``, as do the even and error decisions, so
       the first demux stage and the error sample captured inside the window in
       which those decisions change.
     - Serious
     - A ``dff`` on ``ck180`` retimes the even and error decisions before the
       demux and the ``ck1g5`` sample. The tap still takes the SR latch outputs.
     - ``blocks`` step ``capture``: setup and hold margin of each capture at tt
       (rows ``capture_*``). ``lane``: bit comparison at every corner.
   * - R6
     - A 300-bit run spent bits on its preamble and lost others to the channel
       and demux latency, so only 180 to 223 of 254 bits reached ``d[7:0]``.
     - Serious
     - The run is the preamble, 254 bits, the measured latency and one byte.
     - ``lane``: ``bits_compared`` and ``latency_ui``.
   * - R7
     - The DFE loop table counted 17 to 22 ps for the tap, but 90% settling alone
       takes 2.3 time constants before the tap pair's own edge.
     - Minor
     - The loop table counts each step, 56 ps at tt and 70 ps at ss.
     - ``blocks`` step ``summer``: ``summer_loop_ps``, from the odd slicer's
       clock edge to 90% of the tap step at the even summer with 20 mV at the
       slicer (row ``dfe_loop``, at most 75 ps).
   * - R8
     - A self-synchronising PRBS7 checker sees no error in all zeros, so a dead
       lane could pass training.
     - Minor
     - The checker also counts ones.
     - ``logic`` bench case (g): the data held at 0 must end training in
       fail at the PRBS step with the ones count as its reason (row
       ``logic_bench``). The lane bench's own comparison also refuses a stuck
       stream, since every alignment then gives the same count.
   * - R9
     - A limit cycle across codes 31 and 32 switched every bit of both switch
       trees while data flowed.
     - Minor
     - Two-level PMOS switch trees whose low lines count down in odd groups of
       eight, so the step from 31 to 32 moves one switch pair on each wiper,
       with complementary gate lines that cross together.
     - ``blocks`` step ``agc_glitch``: ``agc_glitch_mv`` for 31 to 32 and back.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The top of the launch range was never run on transistors. At 630 mVppd
       each pad swings about 140 mV, and the gain and PRBS rows used small
       signals and 100 mVppd only.
     - Serious
     - A second transistor PRBS7 run at 630 mVppd with its own codes, held to
       zero errors at every corner (rows ``prbs_630`` and ``prbs_630_bits``).
       The large-signal gain error is real but of the other sign: at code 0
       the gain at 560 mVppd is 7.1 dB above the small-signal gain at tt. It
       is still open and listed.
     - ``lane`` step ``lane_630``. ``blocks`` step ``vga``:
       ``vga_compression_db`` at code 0 with 560 mVppd at the pads.
   * - 2
     - An error sample and the data bit it belongs to reach the logic at
       different times, and the plan named neither the bit nor the lag.
     - Serious
     - The lane's port table gives the bit of ``d[7:0]`` and the lag in bytes,
       and the lane run checks ``err`` against the summer's sample of that bit.
     - ``lane``: ``err_bit_position``, ``err_lag_bytes`` and ``err_mismatches``
       (rows ``err_pairing`` and ``err_checked``).
   * - 3
     - The detector measures power, so a threshold set with a tone or a settled
       level asks for 3.5 to 6.5 dB more gain than PRBS data at the same
       low-frequency level.
     - Serious
     - ``vref`` is the detector's output for channel-shaped PRBS7 at 200 mVppd
       low-frequency level, measured at each corner.
     - ``blocks`` step ``pdet``: ``pdet_vref_v``. The check that ``agcdec``
       changes state around the trained code on transistors is not yet run,
       and is listed.

Findings of the review of the first lane
----------------------------------------

Found by reading the netlists and the waveforms of a clean-clone ``signoff
run`` of the first lane, with short runs of the project's own decks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The detector filtered with one 10 ns pole against a PRBS7 period of
       10.16 ns, which left 27 to 32 mV of pattern-locked ripple on ``vdet`` at
       200 mVppd, against 4.1 mV a code. A strobe every 32 ns walks through the
       pattern, so the decision was "too large" with a chance of 0.13 to 1.00
       over code errors of -3 to +2, and an integrator that locks on
       alternation could lock 1 dB off. The threshold step strobed at three
       pattern periods and averaged, which hid the ripple.
     - Serious
     - The detector filters its squarer current in three mirror nodes in a
       loop and an output pole, which leaves 1.3, 0.2 and 8.5 mV of ripple at
       the strobe instants at tt, ss and ff (0.32, 0.07 and 1.41 codes in the
       clean-clone CI run of ac0f874, so ff is still above one code). The threshold is the mean of ``vdet`` just
       before each strobe every 32 ns. The integrator locks on the mean of 16
       decisions taken after its codes settle within a band, and the model's
       loop draws each decision from the chance of "too large" that the
       transistors show.
     - ``blocks`` step ``pdet``: ``pdet_ripple_mv``, ``pdet_ripple_codes`` and
       ``pdet_settle_ns`` at every corner. The ``lane`` step ``prbs`` runs the
       strobe check beside its PRBS7 runs: it precharges the detector, then
       takes three decisions at evenly spread pattern phases one code either
       side of the trained code, and prints ``agc_flip_codes`` (row
       ``agc_flip``). On commit 5aaf2ba the majority flipped one code above
       the trained code at tt (50), ss (47) and ff (53): ``signoff sim`` of
       the ``lane`` bench at ff, and at tt and ss a driver that ran the same
       steps through ``signoff sim``. The review's sweep over three codes
       either side, 16 decisions a code, is ``make strobe_sweep``, which was
       not run (about 12 to 18 CPU hours) and stands in the pending list.
       In the two-core CI run of f6068d5 the majority flipped within one
       code of the trained code at tt, ss and ff, after the AGC DAC's
       replica loops were damped (design note "VGA gain that rises over
       nanoseconds at tt").
   * - L2
     - The level DAC topped out at 105.6 to 125.6 mV over the corners, below
       the main cursor at the summer (106 to 114 mV at 100 mVppd, 124 to
       137 mV at 630 mVppd). The code clamped at 31, the error's sign was
       biased and the sign-sign LMS lost its gradient.
     - Serious
     - The level string spans 0.31 of the supply between ``refp`` and ``refn``
       at code 31 (217, 202 and 242 mV at tt, ss and ff), centred on the
       summer's output common mode. At that level both input pairs of the
       error slicer steered fully to one side, so each pair's tail was split
       under its two devices with a 400 Ω resistor between their sources.
     - ``lane`` steps ``lane`` and ``lane_630``: ``level_dac_top_mv`` and
       ``level_margin`` against the main cursor of the lone bit at the trained
       code, at every corner (rows ``level_range`` and ``level_range_630``, at
       least 1.25).
   * - L3
     - The gain deck with only the temperature changed gave 22.66 dB at ss and
       -40 °C and 17.36 dB at ff and 105 °C, so temperature alone moves the
       range by 5 dB.
     - Serious
     - The replica-servo DAC of R2, whose span follows the stages that make
       the gain.
     - The ``blocks`` bench at crossed corners (design note "Crossed
       corners"): ss at -40 °C misses ``agc_step`` with 0.355 dB, and ff at
       105 °C and 0.735 V misses ``vga_gain_range`` with 19.08 dB. Both stand
       in the pending list as crossed corners. The rows are met at the three
       locked corners.
   * - L4
     - Python packages without versions regenerated the channel ladder with
       another last digit on another machine, and a clean-clone test failed.
     - Serious
     - Every package in ``requirements.txt`` is pinned to an exact version,
       and the ladder was regenerated under those versions.
     - ``.ci/run`` on a clean clone, with the test that the committed ladder
       equals its generator's output.
       The ladder later differed by up to 2% on a host whose OpenBLAS took its
       AVX2 kernels (design note "Channel ladder depends on the BLAS kernel"),
       so the generator and the test now pin the kernel.

Findings of the review of the trained lane
------------------------------------------

Found by reading the netlists, the logic and the documents and the waveforms
of a clean-clone sign-off run of 9794da2, with short runs of the model and the
logic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L5
     - The crossings that the specification's ranges allow miss binding rows:
       the gain range at ff, 105 °C and 0.735 V and at ss with low passives,
       the largest step at ss and -40 °C and at ss with low passives, and the
       statistical eye at ss with low passives.
     - Serious
     - A ``law`` bench that measures the 64-code law alone, with locked rows at
       every pairing of -40 and 105 °C with 0.665 and 0.735 V and at
       resistors of 0.8 and 1.2, at each corner. The law moved to hold there:
       wider VGA input pairs over stacked tails, floors below code 0 at every
       crossing, and a string refitted with a small taper at the lowest codes.
       The CTLE holds its peaking over the passive spread with saturated tails
       and a shared load (design note "Crossed corners").
     - ``law`` at its 18 crossings in the two-core CI run of f6068d5: every row
       met, range 20.25 to 21.45 dB, largest step 0.345 dB, code 0 at most
       -10.91 dB and code 63 at least +9.31 dB. ``make crossed`` (results in
       ``doc/results/crossed.txt``) runs the ``blocks`` bench at the five
       crossings of the design note and the ``lane`` bench at the one with the
       smallest statistical eye.
   * - L6
     - At 630 mVppd the loop rests at code 0 at every corner, because the
       cascade's large-signal gain stands well above its law. The floor flag
       was set only in the AGC step of training, so it read 0 while tracking
       rested at code 0.
     - Serious
     - The floor flag follows the integrator's ``railed_low`` in training and
       tracking. Code 0 sits at or below -10.8 dB small-signal at every
       corner and crossing. Four recorded attempts at a large-signal gain
       within 1 dB of the law (design note "Crossed corners") did not reach it
       with a law that also holds at every crossing.
     - ``logic`` case ``i_floor_track`` passed in the two-core CI run of
       f6068d5. In the same run training at 630 mVppd ends at code 0 at tt,
       ss and ff (row ``agc_regulates_630``, pending), with the cascade
       5.8, 2.8 and 8.9 dB above its law at 560 mVppd at the law's code.
       At ss with 105 °C, 0.665 V and low passives it ended at code 5
       (``make crossed``).
   * - L7
     - At 630 mVppd the logic trained a tap and a level that the transistors
       contradict, and the error slicer changed too seldom at both launches.
     - Serious
     - The error level's threshold is measured on an even summer with its
       data slicer and its own clock path. The model carries the VGAs'
       expansion fitted on the transistor chain at the top launch, at the
       law's code and at code 0, and the rest of the measured large-signal
       excess as a gain on its cursors.
     - Two-core CI run of f6068d5, schematic: the error slicer changed 50, 64
       and 68 times at 100 mVppd and 29, 23 and 29 times at 630 mVppd at tt,
       ss and ff (rows ``err_changes`` and ``err_changes_630``, met). The
       model's eye missed the transistors' by 0.1, 2.9 and 1.4% at
       100 mVppd and by 1.4, 7.4 and 1.9% at 630 mVppd (rows
       ``model_agreement`` and ``model_agreement_630``, met), with the
       expansion fitted at the law's code and at code 0.
   * - L8
     - A whole clean-clone ``.ci/run`` took 75 minutes on 8 cores, about three
       times as long on the 2 cores that CI may get, past its 120 minutes.
     - Serious
     - AGC DAC switch trees of less than half the devices (design note "AGC DAC
       switch trees cost most of the gain law's CPU"), a lane bench that runs
       only the block steps its model reads, and faults aimed at short benches
       (``eye`` for the CTLE, ``systematic`` for the summer, ``place`` for the
       layout). The README keeps a table of CPU by bench and fault.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of 54aafa2 with an
       empty HOME: 99.4 minutes and 181.5 CPU minutes, green.
   * - L9
     - With Debian's own Python first on PATH the set-up stopped, because pip
       could not uninstall a package that Debian had installed.
     - Minor
     - The set-up makes a virtual environment under ``build/venv`` and every
       script and bench runs its interpreter.
     - ``.ci/run`` puts Debian's Python first on PATH. The two-core run of
       54aafa2 used Debian's Python 3.13.
   * - L10
     - The model's package held the benches' waveform measurements beside the
       model.
     - Minor
     - The measurements, bench plans, fits and plots moved to
       ``benches/python/rxmeasure``. The model package holds the channel,
       pulses, eyes, front end, AGC loop and the corner model.
     - The unit tests, with the model importing nothing from the benches.

Findings of the review of the plan's new part
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Offset calibration with PRBS7 at the input ends at an arbitrary trim
       code, unflagged.
     - Serious
     - The first training step takes 16 detector decisions at code 63 and
       fails with ACTIVE on any "too large". A WAIT step holds for the signal
       before AGC.
     - Logic bench case ``l_offset_active`` in the two-core CI run of d6043f6: PRBS7 at the start ends
       training at OFFSET with reason ACTIVE and both trims at 0. Case
       ``o_wait_timeout``: a transmitter that never starts fails at WAIT.
   * - P2
     - The new rows fail on recorded runs: the crossings, code 0 at ff, 105 °C
       and 0.735 V, and the error slicer's changes at 100 mVppd.
     - Serious
     - Code 0 at or below -10.8 dB and code 63 at or above +9.2 dB at every
       corner and crossing, and the level's threshold taken from the error
       slicer.
     - Two-core CI run of f6068d5: the ``law`` rows, with code 0 and code 63,
       are met at all 18 crossings (code 0 at most -10.91 dB, code 63 at
       least +9.31 dB), and the error slicer's rows at every corner (see L5
       and L7). ``agc_regulates_630`` reads 1 at every corner and stands in
       the pending list.
   * - P3
     - 75 minutes on 8 cores is about 225 on 2, and the DAC decoders alone
       save about 16.
     - Serious
     - A CPU table of at most 200 minutes, a short model bench for the CTLE
       fault, a layout fault caught at placement, and a lane bench that runs
       only the steps its model reads.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of 54aafa2 with an
       empty HOME: 99.4 minutes and 181.5 CPU minutes, green.
   * - P4
     - A live tap during calibration gives two self-consistent states.
     - Serious
     - The offset step forces both tap magnitudes to 0.
     - Logic bench case ``m_offset_tap`` in the two-core CI run of d6043f6: tap code 5 through the
       override gives the trims of tap code 0. With the forcing taken out of
       a scratch copy the same case failed 7 checks, the search ending at
       code 0.
   * - P5
     - The trim range is short at ff, and a railed search failed working
       lanes.
     - Serious
     - The trim step is sized at ff, and RAILED is a status that keeps ±31 and
       lets training go on.
     - ``blocks`` bench in the two-core CI run of d6043f6: a step of 0.504,
       0.657 and 0.391 mV at the summer input at tt, ss and ff, so 31 steps
       cover 5.8, 7.3 and 4.7 sigma of the untrimmed offset. Logic bench case
       ``k_offset_railed``: offsets two steps past each rail end in DONE with
       both railed bits set. ``offset`` bench of the same run: no sample
       railed, and the trimmed offset is 0.95, 1.24 and 0.74 mV at 3 sigma
       over 100 samples at each corner.
