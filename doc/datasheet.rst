sunward-rx datasheet
====================

sunward-rx receives 12.5 Gb/s NRZ data over a host channel of 14 dB loss at
6.25 GHz and delivers it as bytes at 1.5625 GHz. It sets its gain with a
two-stage AGC amplifier whose gain is linear in dB over a 6-bit code, shapes
the channel with a fixed CTLE, and decides on both phases of a 6.25 GHz clock
with one direct DFE tap. This is a pre-layout design: every figure below comes
from the schematic, simulated in ngspice on the ASAP7 models, or from the
model. Nothing is drawn.

The lane trains itself. At each corner the ``lane`` bench measures the blocks,
builds the model from their figures, runs the logic in Icarus around the model
until training ends, and runs the transistor lane on the codes that the logic
found, from the operating point of its analog front end.

The lane and block tables below come from the whole ``signoff run
signoff/lane.toml`` that ``.ci/run`` made on a clean clone of commit 37fdd6c,
the first lane, whose codes came from a planner and whose detector, error
level DAC and start-up have since changed. They are kept until a whole run of
this tree replaces them. The sections on the detector, the error level, the
model and the logic name their own, newer runs. Figures of the ``lane`` bench
come from the transistor lane with its PRBS7 run of 254 compared bits (about
370 simulated bits) at 100 mVppd launch, and 127 compared bits (about 240
simulated) at 630 mVppd. A short run like these proves no low error rate, and
ngspice's devices are silent in transient, so no noise enters these eyes.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - tt
     - typical
     - 0.700 V
     - 25 °C
     - nominal
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 105 °C
     - +20%
     - +10%
   * - ff
     - fast
     - 0.735 V
     - -40 °C
     - -20%
     - -10%

Every local net carries 0.15 fF of wire load. Each transistor carries the
junction areas and perimeters of its fins (27 nm fin pitch, 34 nm source and
drain length). The ASAP7 cards are BSIM-CMG with ``BULKMOD = 1`` and set no
junction parameters of their own, so the model's defaults turn these
geometries into junction capacitance: a 10-fin drain at 0.35 V gains about
0.28 fF, mostly from the perimeter.

The three corners above are the ones that CI checks. Process, temperature
and passives can also cross within the specified ranges, and the ``blocks``
bench was run once at each such crossing outside CI (design note "Crossed
corners", schematic, commits 901e4f1 and 525dae5). You should expect these
limits outside the three corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Result
   * - slow process at -40 °C
     - every row met except the largest gain step, 0.355 dB at codes 0 to 1
       (at most 0.35 dB)
   * - fast process at 105 °C, 0.665 V
     - every row met, eye 59.2 mV at 1e-12 (model)
   * - fast process at 105 °C, 0.735 V
     - gain range 19.08 dB (at least 20 dB), the rest met
   * - slow process, resistors -20%, capacitors -10%
     - gain range 19.21 dB, largest step 0.359 dB, statistical eye 32.2 mV
       (at least 40 mV) and timing margin 0.131 UI, because gm·R of the VGA
       floors and the CTLE falls by about a quarter
   * - fast process, resistors +20%, capacitors +10%
     - every row met, eye 127.7 mV at 1e-12 (model)

The offset bench gives 8.45 mV at slow process and -40 °C and 8.72 mV at
fast process, 105 °C and 0.665 V (100 samples each, limit 10 mV).

Lane figures
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Bit errors, 100 mVppd, 254 bits
     - 0
     - 0
     - 0
     - 0
   * - Bit errors, 630 mVppd, 127 bits
     - 0
     - 0
     - 0
     - 0
   * - Launch swing, 100 mVppd run, mVppd
     - 99.8
     - 98.9
     - 100.8
     - at most 101
   * - Launch swing, 630 mVppd run, mVppd
     - 626.1
     - 616.4
     - 637.9
     - 
   * - Eye height, worse summer, mV
     - 208.5
     - 179.8
     - 197.8
     - at least 40 at ss
   * - Eye width, worse summer, UI
     - 0.93
     - 0.85
     - 0.93
     - at least 0.4 at ss
   * - Eye height at 630 mVppd, mV
     - 319.0
     - 264.6
     - 285.8
     - 
   * - Energy, pJ/bit
     - 0.573
     - 0.512
     - 0.654
     - at most 1.3 at tt
   * - Latency, launch to the word clock, UI
     - 35.4
     - 35.7
     - 35.2
     - 
   * - AGC code chosen, 100 / 630 mVppd
     - 49 / 1
     - 61 / 4
     - 47 / 3
     - 
   * - Tap code, 100 mVppd
     - 10
     - 14
     - 10
     - 
   * - Main cursor h0 at the summer, mV
     - 114.3
     - 114.4
     - 106.0
     - 
   * - First post-cursor h1, mV
     - 19.6
     - 25.7
     - 17.4
     - 
   * - Error samples checked / disagreeing
     - 25 / 0
     - 25 / 0
     - 25 / 0
     - none disagreeing
   * - Error slicer aperture after ck0's midpoint, ps
     - 5
     - 7
     - 2
     - 

Block figures
-------------

The VGA rows come from the ``blocks`` bench of the clean-clone CI run of
commit 114b55b, with the replica-servo DAC. The other rows come from the first
lane's whole run, commit 37fdd6c, and were not remade.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - VGA gain range, dB
     - 20.80
     - 20.96
     - 20.69
     - at least 20
   * - Gain at codes 0 and 63, dB
     - -10.10, +10.70
     - -9.96, +11.00
     - -10.20, +10.49
     - 
   * - Largest step, dB
     - 0.336
     - 0.337
     - 0.337
     - at most 0.35
   * - Gain error from a straight line in dB, dB
     - 0.007
     - 0.037
     - 0.071
     - at most 1.5
   * - Gain monotonic
     - yes
     - yes
     - yes
     - 
   * - Gain at 560 mVppd less small-signal gain, code 0, dB
     - +3.9
     - +2.2
     - +7.1
     - 
   * - Wiper glitch, code 31 to 32 and back, mV
     - 0.08
     - 0.21
     - 0.27
     - 
   * - vga1 bandwidth at code 32, GHz
     - 29.9
     - 30.4
     - 34.6
     - 
   * - Pad capacitance a side, fF
     - 150.0
     - 161.7
     - 138.2
     - 
   * - CTLE peaking at 6.25 GHz over DC, dB
     - 8.52
     - 7.42
     - 8.21
     - 
   * - CTLE DC gain, dB
     - -2.82
     - -2.01
     - -3.17
     - 
   * - Summer gain
     - 2.24
     - 2.03
     - 2.38
     - 
   * - Summer output time constant, ps
     - 7.45
     - 7.86
     - 7.16
     - 
   * - Tap step, mV a code
     - 1.92
     - 1.85
     - 1.74
     - 
   * - DFE loop, clock edge to 90% of the tap step, ps
     - 37.4
     - 49.4
     - 29.1
     - at most 75
   * - Slicer clock to output at 20 mV, ps
     - 28.4
     - 38.2
     - 21.3
     - 
   * - Error level step, mV a code
     - 3.62
     - 3.41
     - 4.05
     - 
   * - Detector threshold vref, V
     - 0.436
     - 0.405
     - 0.465
     - 
   * - Clock duty cycle, %
     - 50.3
     - 50.5
     - 50.3
     - 
   * - Channel loss at 6.25 GHz, dB (model)
     - 14.25
     - 14.25
     - 14.25
     - 14.0 to 14.5
   * - Ladder pulse error, % of peak
     - 0.18
     - 0.18
     - 0.18
     - at most 5

Capture margins of the back end at tt, from the ``capture`` step (setup and
hold in ps, after each flop's own setup and hold time):

.. list-table::
   :header-rows: 1

   * - Capture
     - Setup
     - Hold
   * - even decision retimed on ck180
     - 35.4
     - 107.5
   * - error decision retimed on ck180
     - 35.1
     - 107.2
   * - first demux stage, even
     - 73.4
     - 70.2
   * - first demux stage, odd
     - 67.4
     - 77.9
   * - second demux stage, worst of four
     - 146.4
     - 156.9
   * - err on ck1g5
     - 93.5
     - 47.3

The gain law is measured at 100 MHz from the pads to the output of vga2, with
vga2 loaded by the CTLE and the detector. The decks of the gain law give
every node a 10 Gohm shunt, because at ff some codes find no operating point
without it; at tt it moves the gain by about 0.02 dB.

The AGC DAC sets gain rather than voltage. A replica of vga1 at 1/36 of its
size drives a replica of vga2 at 1/30, with 20 mV at their input, and two
two-stage amplifiers hold the replicas' outputs at the taps of a string that
the code selects. One drives ``vc2`` until the cascade of replicas sits at
tap k, the other drives ``vc1`` until the vga1 replica sits at tap k + 14
below code 32 and at tap 46 above. The string's ratios therefore set the law
at every corner, and ``make agcfit`` scales them tap by tap from the law
measured at tt. A resistor across the sources of each stage (1.25 kohm in
vga1, 1.4 kohm in vga2) sets a linear floor just below code 0, so the triode
devices carry less of the degeneration at the low codes where large signals
arrive. The design note "AGC range at the slow corner" gives the three
attempts behind this. A voltage string could not hold the range, because each
stage's gain tends to A0 / (1 + gm / (2G + gt)) and A0 itself falls by 2.6 dB
at ss. The replicas and servos are small, and no bench draws mismatch for
them: a 10 mV threshold shift on the vga2 replica's 6-fin degeneration device
moves code 0 by -0.19 dB and code 63 by -0.78 dB at tt.

Energy
------

The lane draws 10.2 mA from its supply at tt during the PRBS7 run, the
bias generator included, which is 0.573 pJ/bit at 12.5 Gb/s. The blocks' own
benches give the split below at tt.

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
   * - vga1, vga2
     - 2.39 mA, 1.99 mA
   * - agc_dac
     - 0.20 mA, with its replicas and servos
   * - ctle
     - 1.98 mA
   * - two summers
     - 2 x 1.07 mA at tap code 0
   * - slicers (four, with the detector's comparator)
     - 4 x 0.18 mA
   * - clkbuf, clkdiv with the demux
     - 0.17 mA, 0.05 mA
   * - pdet
     - 0.14 mA
   * - bias generator
     - 0.21 mA

Logic
-----

The logic in ``rtl/`` trains the lane and then watches it. It takes the
lane's bytes and error samples on ``ck1g5``, divides that clock by two into
the 781.25 MHz word clock ``ckw``, on which everything but the first capture
runs, and drives the AGC, tap and level codes and the detector's strobe
``ckdet``. Every flop that holds state has the active-low asynchronous reset
``rst_n``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``rst_n``
     - in
     - active-low reset, released to ``ck1g5`` and ``ckw`` inside
   * - ``ck1g5``, ``d[7:0]``, ``err``
     - in
     - bytes and the error sample from the lane, taken on the falling edge of
       ``ck1g5``
   * - ``agcdec``
     - in
     - detector comparator decision, 1 when the signal is too large,
       synchronised by two flops and taken 8 word clocks after the rising
       edge of ``ckdet``
   * - ``reg_addr[4:0]``, ``reg_wdata[15:0]``, ``reg_write``, ``reg_rdata[15:0]``
     - in, out
     - register port on ``ckw``; a write takes effect on the rising edge with
       ``reg_write`` high, and read data is valid one clock after the address
   * - ``ckw``
     - out
     - word clock, 781.25 MHz
   * - ``ckdet``
     - out
     - detector strobe, 25 word clocks a period (32 ns), 12 high
   * - ``agc[5:0]``, ``tap[5:0]``, ``elev[4:0]``
     - out
     - codes to the lane; ``tap[5]`` is the sign
   * - ``done``, ``fail``
     - out
     - training state

The modules are ``rx_deser`` (8:16 and the error pairing), ``agc_integrator``,
``lms_tap`` (sign-sign LMS of the tap and the error level), ``prbs7_check``
(self-synchronising, with a count of ones so that a lane stuck at 0 or 1
fails), ``train_seq``, ``rx_regs`` and the top ``rx_logic``.

AGC integrator
~~~~~~~~~~~~~~

The integrator takes one decision every 32 ns. While it acquires, the code
steps down one on "too large" and up one otherwise, saturating at 0 and 63.
When the last 16 codes lie within ``LOCK_BAND`` of each other, it takes 16
more decisions the same way and locks on their rounded mean. Training then
holds that code. After training, with ``agc_track`` set, the integrator
tracks from the locked code with a vote counter that steps the code at +2 or
-2, and it steps on every decision after 4 steps in a row in one direction
until a decision turns back. It is railed at the top when it sits at 63 after
16 decisions of "too small", and at its floor when it sits at 0 after 16 of
"too large". The Python model of the loop, ``sunward_rx.agcloop``, follows
these rules exactly, and the logic bench compares the two decision by
decision.

Error level and tap
~~~~~~~~~~~~~~~~~~~

Both loops use only the error samples whose paired bit is 1. The level counts
a vote up when ``err`` is 1 and down otherwise, and steps one code at +4 or
-4. The tap counts a vote up when ``err`` equals the bit before the paired
bit, and steps at +4 or -4. The tap is a signed value of -31 to +31, sent in
sign and magnitude. A loop counts as settled after 4 reversals of its step,
or after 4 blocked steps at a rail, which the status flags.

Registers
~~~~~~~~~

Unlisted addresses read 0. Write ``start`` to begin training; it restarts
training from any state.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Meaning
   * - 0x00
     - CTRL
     - [0] start, [1] agc_track, [2] agc_override, [3] tap_override,
       [4] elev_override, [5] count_clear
     - 0x0002
     - start and count_clear are one-clock pulses and read as 0
   * - 0x01
     - AGC_CODE
     - [5:0]
     - 32
     - integrator start code, and the code driven while agc_override is set
   * - 0x02
     - TAP_CODE
     - [5:0], bit 5 the sign
     - 0
     - tap start value, forced while tap_override is set
   * - 0x03
     - ELEV_CODE
     - [4:0]
     - 16
     - error level start value, forced while elev_override is set
   * - 0x04
     - LOCK_BAND
     - [5:0]
     - 4
     - largest spread of the last 16 codes that counts as lock
   * - 0x05
     - AGC_TIMEOUT
     - [15:0]
     - 256
     - decisions (8.19 µs)
   * - 0x06
     - TAP_TIMEOUT
     - [15:0]
     - 8192
     - error samples, two a word (5.24 µs)
   * - 0x07
     - PRBS_TIMEOUT
     - [15:0]
     - 2048
     - words (2.62 µs)
   * - 0x08
     - PRBS_WORDS
     - [11:0]
     - 1024
     - checker window in words (16384 bits, 1.31 µs); 0 acts as 1
   * - 0x09
     - ERR_LIMIT
     - [15:0]
     - 0
     - errors allowed in the window
   * - 0x10
     - STATUS
     - read only
     - 0x0000
     - see the next table
   * - 0x11
     - ERR_COUNT
     - read only, saturating
     - 0
     - prediction errors since the window opened or since count_clear; one
       line error counts 3, and counting goes on in DONE
   * - 0x12
     - ONES_COUNT
     - read only
     - 0
     - ones in the window
   * - 0x13
     - WORD_COUNT
     - read only, saturating
     - 0
     - words checked since the window opened or since count_clear
   * - 0x14
     - DECISIONS
     - read only, saturating
     - 0
     - detector decisions since RESET
   * - 0x15
     - AGC_STATUS
     - [5:0] live code, [6] fast tracking, [13:8] locked code
     - 0x2020
     -
   * - 0x16
     - LMS_STATUS
     - [5:0] live tap, [12:8] live level
     - 0x1000
     -

.. list-table:: STATUS
   :header-rows: 1

   * - Bits
     - Name
     - Values
   * - [2:0]
     - state
     - 0 IDLE, 1 RESET, 2 AGC, 3 TAP, 4 PRBS, 5 DONE, 6 FAIL
   * - [3], [4]
     - done, fail
     -
   * - [6:5]
     - fail_step
     - 1 AGC, 2 TAP, 3 PRBS
   * - [9:7]
     - fail_reason
     - 1 time-out, 2 railed, 3 errors, 4 ones
   * - [10]
     - agc_locked
     -
   * - [11]
     - agc_floor
     - the loop rests at code 0 with the signal still too large
   * - [12]
     - lms_settled
     -
   * - [13], [14]
     - tap_pinned, elev_pinned
     - the loop settled against a rail
   * - [15]
     - prbs_seeded
     -

Training sequence
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Goes on when
     - Fails when (step, reason)
     - Default time-out
   * - RESET
     - loads AGC_CODE, TAP_CODE and ELEV_CODE, clears the loops and the
       checker
     - after one clock
     -
     -
   * - AGC
     - the integrator, one decision each 32 ns
     - it locks and holds the locked code, or rests at its floor (flagged),
       or agc_override skips the step
     - top rail (1, railed), time-out (1, time-out)
     - 256 decisions
   * - TAP
     - the LMS loops on the samples whose paired bit is 1
     - both loops have settled
     - time-out (2, time-out)
     - 8192 samples
   * - PRBS
     - one checker window
     - no more than ERR_LIMIT errors and 45% to 56% ones
     - errors (3, errors), ones (3, ones), time-out (3, time-out)
     - 2048 words
   * - DONE
     - the AGC tracks if agc_track is set, otherwise holds; the LMS holds;
       errors keep counting
     - start
     -
     -
   * - FAIL
     - every code holds
     - start
     -
     -

Plots
-----

.. image:: plots/channel_loss.png
.. image:: plots/gain_law.png
.. image:: plots/eye_tt.png
.. image:: plots/eye_ss.png

The eyes are the differential outputs of the two summers during the compared
bits of the 100 mVppd run, cut one UI either side of each slicer's clock edge.

Detector, error level and model
-------------------------------

These figures come from the ``blocks`` bench of commit 851758b: at tt from
``signoff sim signoff/lane.toml blocks --corner tt`` on the tree of commit
394123f, whose blocks are the same, and at ss and ff from a clean-clone
``signoff run`` of 851758b that was stopped after its blocks benches. Model
figures are estimates that assume the noise shown, 1.0 ps rms of random
jitter and 0.10 UI peak to peak of deterministic jitter for the transmitter
and clock together, at the sampling phase of the pulse's peak.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - Detector ripple at the strobe instants, mV
     - 1.31
     - 0.17
     - 8.49
     - schematic
   * - Detector ripple, AGC codes
     - 0.32
     - 0.09
     - 1.27
     - schematic
   * - Detector slope, mV/dB
     - 12.3
     - 7.07
     - 18.3
     - schematic
   * - Detector settling after a 3 dB step, ns
     - 19.4
     - 31.3
     - 12.8
     - schematic
   * - Error level DAC top, mV
     - 217.0
     - 202.0
     - 241.8
     - schematic
   * - Error level step, mV a code
     - 7.00
     - 6.52
     - 7.80
     - schematic
   * - Summer output limit, mV
     - 283.8
     - 310.5
     - 252.4
     - schematic, pulses through the CTLE and summer
   * - Noise at the summer output, mV rms
     - 4.37
     - 4.17
     - 4.05
     - schematic ``.noise``
   * - Statistical eye height at 1e-12, mV
     - 109.3
     - 96.0
     - 100.7
     - model
   * - Timing margin at 1e-12, UI
     - 0.232
     - 0.217
     - 0.228
     - model
   * - AGC settling, worst step between 100 and 630 mVppd, µs
     - 1.616
     - **2.032**
     - 1.520
     - model, with the logic's rules

With the replica-servo DAC the gain law spans 20.80, 20.96 and 20.69 dB at
tt, ss and ff, and the model's AGC settling for the worst launch step is
1.648, 1.552 and 1.776 µs (the clean-clone CI run of commit 114b55b). The
table above keeps the figures of commit 851758b, whose law at ss spanned
17.54 dB, for the detector and level rows that did not change.

The ``lane`` bench checks the detector's decision on transistors around the
code that the logic trained on the model. The transistor front end (channel,
pads, both VGAs with the AGC DAC, the CTLE and summers as load, the detector
and its comparator) runs at 100 mVppd launch one code below and one code above
the trained code, with three strobes a code at evenly spread phases of the
PRBS7 pattern. In the clean-clone CI run of commit a6e924f the majority said
"too small" below and "too large" above at every corner, so the decision flips
within one code of the trained codes 50, 47 and 53 at tt, ss and ff (row
``agc_flip``). At ff the code above said "too large" at two phases of three,
because the ripple there is 1.41 codes.

Input offset
------------

The ``offset`` bench draws 100 mismatch samples at each corner. Every
transistor of the even summer, its slicer and the error slicer that loads it
gets ``delvtrand`` of 25 mV/sqrt(nfin) times a normal draw from a fixed seed,
and each sample's threshold at the summer input is found by a coarse and then
a fine staircase of 0.2 mV with the slicer clocked at 6.25 GHz. The tap is at
code 0. The bench also checks at each corner that a 10 mV ``delvtrand`` moves
a diode by about 10 mV. In these BSIM-CMG cards a positive value lowers the
threshold's magnitude, which leaves the statistics unchanged. The figures come
from ``signoff sim signoff/lane.toml offset`` at each corner on commit 6cc99ea
(schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Mean plus three sigma, mV
     - 8.35
     - 8.63
     - 8.21
     - at most 10
   * - Sigma, mV
     - 2.65
     - 2.77
     - 2.59
     -
   * - Mean, mV
     - 0.40
     - 0.33
     - 0.42
     -
   * - Offset with no mismatch, mV
     - -0.09
     - -0.17
     - -0.08
     -
   * - Summer gain
     - 2.24
     - 2.03
     - 2.38
     -

At tt, mismatch on the summer alone gives 2.12 mV sigma and on the two
slicers alone 1.51 mV, so the summer's pair dominates.

Wire loads
----------

Nothing analog is drawn on this kit, so every local net carries an estimated
0.15 fF of wire load. ``make wireload`` runs the ``lane`` and ``offset``
benches at each corner with every wire load doubled to 0.3 fF and writes
``doc/results/wire_load.txt``, failures too. The table compares those runs
(commit 1dc1a24, and for the lane at ff commit 3b5d68c, written to
``doc/results/wire_load_lane_ff.txt``) with the clean-clone CI run of commit
a6e924f, which differs from them only in documents and in a rerun that a
stopped deck takes. Eyes are those of the worse summer on transistors at
100 mVppd launch, from 254 compared bits of PRBS7 (about 370 simulated).
The offset is the mean plus three sigma over 100 mismatch samples on
transistors. The statistical eye comes from the model built from each run's
own block figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, nominal
     - tt, doubled
     - ss, nominal
     - ss, doubled
     - ff, nominal
     - ff, doubled
   * - Eye height at the summer, mV
     - 188.9
     - 188.4
     - 174.2
     - 173.8
     - 175.6
     - 175.7
   * - Eye width at the summer, UI
     - 0.927
     - 0.925
     - 0.890
     - 0.867
     - 0.931
     - 0.930
   * - Bit errors, 100 and 630 mVppd
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, run stopped
   * - Input offset, mV
     - 8.35
     - 8.35
     - 8.63
     - 8.64
     - 8.21
     - 8.21
   * - Statistical eye at 1e-12, mV (model)
     - 111.6
     - 111.2
     - 105.9
     - 102.8
     - 100.5
     - 101.0
   * - Trained AGC, tap and level codes
     - 50, 5, 16
     - 50, 5, 17
     - 47, 6, 17
     - 47, 8, 17
     - 53, 7, 13
     - 53, 7, 13

The extra load closes the eye at the summer by less than 1 mV and by at most
0.023 UI, and leaves the offset margin where it was (within 0.01 mV), so the
eye and the offset margin are not sensitive to the wire-load estimate. The
trained error level is. At tt the doubled loads
raised the trained level code from 16 to 17, and the error slicer then never
changed, so the lane bench stopped in its error pairing after it had printed
the eyes (design note "Error slicer never changed at tt with every wire load
doubled"). At ff the first run of the study
(commit 1dc1a24) stopped when the 100 mVppd PRBS7 run lost its time step under
KLU at 5 ps. Such a deck now runs once more with every node shunted by
10 Gohm, and the ff figures come from that rerun (commit 3b5d68c, design
note "Lane runs without an operating point at ff"). In that rerun the
630 mVppd run stopped on its time step at 11.7 ns even with the shunt, so it
gives no bits, and the strobe check at ff with doubled loads did not finish.

Not yet measured
----------------

The logic's flow and the layout fault are not built yet. The sweep of the
strobe bench over three codes either side of the trained code, 16 decisions
a code, is ``make strobe_sweep`` and was not run, because it costs about 12
to 18 CPU hours. Each stands in the pending list. The README's results table
gives the figures of the latest whole ``signoff run``; the lane and block
tables above keep the first lane's whole run where they were not remade.
