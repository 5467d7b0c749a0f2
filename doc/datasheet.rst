sunward-rx datasheet
====================

sunward-rx receives 12.5 Gb/s NRZ data over a host channel of 14 dB loss at
6.25 GHz and delivers it as bytes at 1.5625 GHz. It is the receive lane on
the host-facing electrical side of an optical module's retimer, designed at
transistor level on the ASAP7 predictive low-threshold FinFET models
(``nmos_lvt``, ``pmos_lvt``) with one 0.7 V supply. Its own logic trains it
and then watches it.

This is a pre-layout design. Every figure in this datasheet comes from the
schematic simulated in ngspice, from the lane model built on the schematic's
block figures, or from the logic simulated in Icarus around that model. No
analog layout is drawn.

Design
------

::

   bench TX -- channel -- pad_term -- vga1 -- vga2 --+-- ctle --+-- summer (even) -- slicer (even) -- dff on ck180 --+-- demux 1:2 x2 -- demux 1:2 x4 -- d[7:0]
   100-630 mVppd  14 dB at           ^       ^       |          |       ^ tap, trim      |  error_slicer -- dff -- dff on ck1g5 -- err
                  6.25 GHz           vc1     vc2     |          +-- summer (odd) --- slicer (odd) ---------------------+
                                     |       |       +-- pdet -- slicer as comparator on ckdet -- agcdec
                                     +-- agc_dac (6-bit string, two rising wipers) <-- agc[5:0]

The signal enters at a 50 Ω termination behind a 150 fF pad with ESD clamps.
The termination is split at a tap of 22.7 Ω to ``vcm``, and PMOS pass
devices of 96 fins pass either the pad or the tap to vga1's gates, set by
the lane port ``atten`` (1 for the tap, 6.86 dB down). No DC current flows in
the legs, so vga1's input common mode does not move with the setting. The
pass devices add about 15 fF to each pad in the direct setting (165.3 fF at
tt, and 6.856 dB of attenuation, in the ``blocks`` bench through ``signoff
sim`` on commit 299b911, schematic). A change of
setting is one step of the AGC: down from direct code 29 to attenuated code
49, and up from attenuated code 62 to direct code 42, which leaves 13 codes
of hysteresis (design note "Input attenuator"). The logic does not switch
the setting yet, and the lane runs in the direct setting.
Two VGA stages set the gain, a fixed source-degenerated CTLE shapes the
channel, and two half-rate summers, each with one direct DFE tap fed by the
other phase's decision, drive StrongARM slicers on both phases of the
6.25 GHz clock. An error slicer on the even phase compares the even summer's
output with a level from a 5-bit DAC. The even and error decisions are
retimed on ``ck180`` so that every capture edge sits about 80 ps from a data
change. Two stages of 1:2 demultiplexers deliver 8 bits on the falling edge
of ``ck1g5``, and the retimed error goes out once a byte on ``err``.

A trim DAC on each summer cancels that phase's summer and slicer offset,
referred to the summer input. It steers a binary-weighted current of 5 bits
and a sign into one of the summer's outputs, mirrored from the summer's own
bias diode so that its step follows the summer's tap over corners. Each
weight is a stack of four devices in series, which holds a unit's current
mismatch near 9% at 20 fins. The step is sized at ff, where it is smallest
at the summer input, so that 31 steps cover more than 4.5 sigma of the
untrimmed offset at every corner. The logic finds both codes in the OFFSET
step of training with the input quiet (see "Training"). The error slicer has
no trim, because the level loop sets its threshold against the data level.

The gain control follows I.-H. Wang and S.-I. Liu, "A 0.18-µm CMOS
1.25-Gbps Automatic-Gain-Control Amplifier" (Sections II and III). Each VGA
is a source-degenerated pair whose degeneration is an NMOS triode device, and
the two stages' gains combine into a pseudo-exponential law in the control
voltage. The gain is therefore linear in dB, and the loop settles in the same
time at every input level. The paper closes its loop with an OTA integrator
and an off-chip 10 µF capacitor, neither of which can sit on a FinFET die.
Here the logic's digital integrator takes one decision of the power detector
every 32 ns and steps a 6-bit code by one, and a resistor-string DAC turns
the code into the two control voltages ``vc1`` and ``vc2``.

The AGC DAC sets gain rather than voltage. A replica of vga1 at 1/36 of its
size drives a replica of vga2 at 1/30, with 20 mV at their input. Two
two-stage amplifiers hold the replicas' outputs at the taps of a string that
the code selects. One drives ``vc2`` until the cascade of replicas sits at
tap k, and the other drives ``vc1`` until the vga1 replica sits at tap k + 14
below code 32 and at tap 46 above. Each replica keeps its output common mode
with a loop of its own, whose gate node carries 10 fF to the supply as its
dominant pole. Without it the loops rang at 5.5 GHz at tt, and the ringing
pushed ``vc2`` up by 40 mV within 14 ns of a signal at the pads (design note
"VGA gain that rises over nanoseconds at tt"). Each wiper reaches its tap through two
levels of PMOS switches, decoded from the code's three low bits and its three
high bits, and a step of one code switches one level only (design note "AGC
DAC switch trees cost most of the gain law's CPU"). The string's ratios
therefore set the law at every corner, and ``make agcfit`` scales them tap by
tap from the law measured at tt, with a taper of 0.02 dB on the lowest
steps. A resistor across the sources of each stage (1.4 kΩ in vga1,
1.18 kΩ in vga2) sets a linear floor below code 0 at every corner and
crossing, so that the servos keep control there. The tails are stacked, and
the input pairs (720 and 600 fins) are wide so that the sources sit high
enough for them. The design notes "AGC range at the slow corner" and
"Crossed corners" give the attempts behind this.

The triode devices still work below threshold at the lowest codes, where a
large signal makes them conduct more than their small-signal share. The
cascade's gain therefore rises with the signal at those codes (see "Large
signals"), and at 630 mVppd the loop rests at code 0.

The squaring detector after vga2 is filtered so that the ripple locked to the
pattern stays small at the strobe instants. A slicer clocked by ``ckdet`` at
31.25 MHz compares its output with ``vref``. The bench sets ``vref`` at each
corner to the detector's output for 200 mVppd at vga2, measured by the block
benches of the same run, so the loop's target does not move with the
detector's gain.

The reference currents come from a constant-gm generator on the bench (a beta
multiplier on a resistor that follows the corner's resistor spread), which
holds gm·R of every CML stage over corners.

Operating conditions
--------------------

The lane is checked at the three corners below. Resistors and capacitors are
ideal elements scaled by the corner.

======  =======  =======  ===========  =========  ==========
Corner  Process  Supply   Temperature  Resistors  Capacitors
======  =======  =======  ===========  =========  ==========
tt      typical  0.700 V  25 °C        nominal    nominal
ss      slow     0.665 V  105 °C       +20%       +10%
ff      fast     0.735 V  -40 °C       -20%       -10%
======  =======  =======  ===========  =========  ==========

Every local net carries 0.15 fF of estimated wire load. Each transistor
carries the junction areas and perimeters of its fins (27 nm fin pitch,
34 nm source and drain length). The ASAP7 cards set no junction parameters
of their own, so the model's defaults turn these geometries into junction
capacitance (about 0.28 fF on a 10-fin drain at 0.35 V).

Process, temperature and passives can also cross within the specified
ranges. Every sign-off run measures the gain law at 18 such crossings with the
``law`` bench (see "Gain law at the crossings"). ``make crossed`` runs the
``blocks`` bench at five more crossings that pair each process corner with
the other end of temperature, supply or passives, and the ``lane`` bench at
the crossing with the smallest statistical eye. Its results file,
``doc/results/crossed.txt``, was written on commit f6068d5, whose circuits,
benches and model are those of the release's sign-off run (its header notes
uncommitted changes, which were to this datasheet only). The eye and
timing margin come from the model built on the schematic's block figures
(no bits simulated). Every row that the ``blocks`` bench measures is met at
all five.

=====================================================  ==========  =========  ==============  ========  ==================
Crossing                                               Range, dB   Step, dB   Codes 0, 63     Eye, mV   Timing margin, UI
=====================================================  ==========  =========  ==============  ========  ==================
ss, -40 °C, 0.665 V, resistors +20%, capacitors +10%   21.33       0.344      -11.53, +9.80   93.1      0.193
ff, 105 °C, 0.665 V, resistors -20%, capacitors -10%   20.97       0.340      -11.28, +9.69   83.7      0.215
ff, 105 °C, 0.735 V, resistors -20%, capacitors -10%   20.25       0.333      -10.91, +9.34   87.6      0.201
ss, 105 °C, 0.665 V, resistors -20%, capacitors -10%   20.60       0.338      -10.95, +9.64   62.7      0.203
ff, -40 °C, 0.735 V, resistors +20%, capacitors +10%   20.71       0.334      -11.40, +9.31   100.9     0.176
=====================================================  ==========  =========  ==============  ========  ==================

The smallest eye is at ss with 105 °C, 0.665 V and passives low, where the
``lane`` bench carried 254 bits of PRBS7 at 100 mVppd and 127 bits at
630 mVppd without error on the schematic. Its eyes at the summer were
117.7 and 118.5 mV, the error slicer changed 84 and 25 times, and the
model's eye missed the transistors' by 4.1 and 2.7%. At 630 mVppd training
there ended at AGC code 5, off the floor.

The ``offset`` bench was run at two crossings once, on commit 901e4f1, and
gave 8.45 mV at slow process and -40 °C
and 8.72 mV at fast process, 105 °C and 0.665 V (3 sigma over 100 samples
each, limit 10 mV). It was not run at the other crossings.

Lane ports
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``rxp``, ``rxn``
     - in
     - pads, from the channel
   * - ``vcm``
     - in
     - termination common mode, 0.5 V
   * - ``ckp``, ``ckn``
     - in
     - 6.25 GHz clock, full swing through 50 Ω, its phase set from the model's
       pulse
   * - ``ckdet``
     - in
     - detector comparator strobe, 31.25 MHz, from the logic
   * - ``vref``
     - in
     - detector threshold
   * - ``ib0`` to ``ib6``
     - in
     - 20 µA reference currents from the constant-gm generator (vga1, vga2,
       agc_dac, ctle, even summer, odd summer, pdet)
   * - ``agc0`` to ``agc5``
     - in
     - VGA control code, ``agc0`` the least significant bit
   * - ``tap0`` to ``tap5``
     - in
     - DFE tap in sign and magnitude, ``tap5`` the sign
   * - ``elev0`` to ``elev4``
     - in
     - error slicer level
   * - ``trime0`` to ``trime5``, ``trimo0`` to ``trimo5``
     - in
     - offset trim of the even and the odd summer in sign and magnitude,
       ``trime5`` and ``trimo5`` the sign. A positive code raises the
       summer's output.
   * - ``atten``
     - in
     - input attenuator's setting, 1 for the termination's tap (6.86 dB
       down); the benches hold it at 0, because the logic has no setting bit yet
   * - ``d0`` to ``d7``, ``ck1g5``
     - out
     - data at 1.5625 GHz and its clock. Sample ``d`` on the falling edge of
       ``ck1g5``. ``d0`` is the earliest bit of each byte.
   * - ``err``
     - out
     - retimed error sample, the error slicer's decision on the even bit that
       arrives as ``d0`` of the next byte
   * - ``agcdec``
     - out
     - detector comparator decision, 1 when the signal is too large
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5%

Logic
-----

The logic in ``rtl/`` takes the lane's bytes and error samples on ``ck1g5``
and divides that clock by two into the 781.25 MHz word clock ``ckw``, on
which everything but the first capture runs. It drives the AGC, tap and level
codes and the detector strobe ``ckdet``. Every flop that holds state has the
active-low asynchronous reset ``rst_n``.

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
     - detector decision, synchronised by two flops and taken 8 word clocks
       after the rising edge of ``ckdet``
   * - ``reg_addr[4:0]``, ``reg_wdata[15:0]``, ``reg_write``
     - in
     - register port on ``ckw``. A write takes effect on the rising edge with
       ``reg_write`` high.
   * - ``reg_rdata[15:0]``
     - out
     - read data, valid one clock after the address
   * - ``ckw``
     - out
     - word clock, 781.25 MHz
   * - ``ckdet``
     - out
     - detector strobe, 25 word clocks a period (32 ns), 12 high
   * - ``agc[5:0]``, ``tap[5:0]``, ``elev[4:0]``
     - out
     - codes to the lane, ``tap[5]`` the sign
   * - ``trim_even[5:0]``, ``trim_odd[5:0]``
     - out
     - offset trim codes to the lane's ``trime`` and ``trimo`` ports, bit 5
       the sign
   * - ``done``, ``fail``
     - out
     - training outcome

The modules are ``rx_deser`` (8:16 stage and the error pairing),
``agc_integrator``, ``lms_tap`` (sign-sign LMS of the tap and the error
level), ``offset_cal`` (the slicer offset search), ``prbs7_check``,
``train_seq``, ``rx_regs`` and the top ``rx_logic``.

AGC integrator
~~~~~~~~~~~~~~

While it acquires, the integrator steps the code down by one on "too large"
and up by one otherwise, saturating at 0 and 63. When the last 16 codes lie
within ``LOCK_BAND`` of each other, it takes 16 more decisions the same way
and locks on their rounded mean, which training then holds. After training,
with ``agc_track`` set, it tracks from the locked code with a vote counter
that steps the code at +2 or -2. After 4 steps in a row in one direction it
steps on every decision until a decision turns back. It counts as railed at
the top when it sits at 63 after 16 decisions of "too small", and as resting
at its floor when it sits at 0 after 16 of "too large". The Python model of
the loop, ``sunward_rx.agcloop``, follows these rules, and the logic bench
compares the two decision by decision.

Error level and tap
~~~~~~~~~~~~~~~~~~~

Both loops use only the error samples whose paired bit is 1. The level counts
a vote up when ``err`` is 1 and down otherwise, and steps one code at +4 or
-4. The tap counts a vote up when ``err`` equals the bit before the paired
bit, and steps at +4 or -4. The tap is a signed value of -31 to +31, sent in
sign and magnitude. A loop counts as settled after 4 reversals of its step,
or after 4 blocked steps at a rail, which the status flags.

The PRBS7 checker synchronises itself on the data and counts prediction
errors. It also counts ones, because a lane stuck at 0 or 1 satisfies the
PRBS7 rule.

Registers
---------

Unlisted addresses read 0.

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
       [4] elev_override, [5] count_clear, [6] trim_override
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
     - checker window in words (16384 bits, 1.31 µs), 0 acts as 1
   * - 0x09
     - ERR_LIMIT
     - [15:0]
     - 0
     - errors allowed in the window
   * - 0x0A
     - TRIM_CODE
     - [5:0] even, [13:8] odd, bit 5 of each the sign
     - 0
     - trim codes driven while trim_override is set, in place of the search
   * - 0x0B
     - OFFSET_CAL
     - [3:0] window, [7:4] settle
     - 0x008F
     - words voted on at each search step (0 acts as 1), and words skipped
       after each trim change
   * - 0x0C
     - WAIT_TIMEOUT
     - [15:0]
     - 1024
     - detector decisions in WAIT (32.8 µs)
   * - 0x10
     - STATUS
     - read only
     - 0x0000
     - see the next table
   * - 0x11
     - ERR_COUNT
     - read only, saturating
     - 0
     - prediction errors since the window opened or since count_clear. One
       line error counts 3, and counting goes on in DONE.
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
     - detector decisions since the AGC step began
   * - 0x15
     - AGC_STATUS
     - [5:0] live code, [6] fast tracking, [13:8] locked code
     - 0x2020
     -
   * - 0x16
     - LMS_STATUS
     - [5:0] live tap, [6] tap_pinned, [12:8] live level, [13] elev_pinned
     - 0x1000
     - a pinned loop settled against its rail
   * - 0x17
     - TRIM_STATUS
     - [5:0] even trim, [6] even railed, [13:8] odd trim, [14] odd railed,
       [15] calibration done
     - 0
     - live trim codes, as driven to the lane one clock later

.. table:: STATUS

   ==========  =======================  ========================================================
   Bits        Name                     Values
   ==========  =======================  ========================================================
   [3:0]       state                    0 IDLE, 1 RESET, 2 OFFSET, 3 WAIT, 4 AGC, 5 TAP,
                                        6 PRBS, 7 DONE, 8 FAIL
   [4], [5]    done, fail
   [8:6]       fail_step                1 OFFSET, 2 WAIT, 3 AGC, 4 TAP, 5 PRBS
   [11:9]      fail_reason              1 time-out, 2 railed, 3 errors, 4 ones, 5 active
   [12]        agc_locked
   [13]        agc_floor                the integrator rests at code 0 with its last 16
                                        decisions "too large", in training or tracking
   [14]        lms_settled
   [15]        prbs_seeded
   ==========  =======================  ========================================================

Training
--------

Training runs six steps in order. OFFSET needs the lane's input quiet (the
far transmitter idle, both pads at ``vcm``), and every later step needs PRBS7
on the channel. Each step that waits on the lane has its own time-out, and a
write of ``start`` restarts training from any state.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Goes on when
     - Fails when (step, reason)
     - Default time-out
   * - RESET
     - loads AGC_CODE, TAP_CODE and ELEV_CODE, clears the loops, the checker
       and the trim codes
     - after one clock
     -
     -
   * - OFFSET
     - holds the AGC at code 63 for 16 detector decisions, then searches both
       trims at AGC code 32 with the tap driven as 0. With trim_override set
       it drives TRIM_CODE and does neither.
     - the search is done, or at once with trim_override
     - any "too large" in the 16 decisions (1, active)
     - none, it lasts about 0.75 µs
   * - WAIT
     - holds the AGC at code 63
     - the detector says "too large"
     - time-out (2, time-out)
     - 1024 decisions
   * - AGC
     - the integrator, one decision each 32 ns, from AGC_CODE
     - it locks, or rests at its floor (flagged), or agc_override skips the
       step
     - top rail (3, railed), time-out (3, time-out)
     - 256 decisions
   * - TAP
     - the LMS loops on the samples whose paired bit is 1
     - both loops have settled
     - time-out (4, time-out)
     - 8192 samples
   * - PRBS
     - one checker window
     - no more than ERR_LIMIT errors and 45% to 56% ones
     - errors (5, errors), ones (5, ones), time-out (5, time-out)
     - 2048 words
   * - DONE
     - the AGC tracks if agc_track is set, otherwise it holds. The LMS holds
       and errors keep counting.
     - start
     -
     -
   * - FAIL
     - every code holds, the AGC at 63 after a failure in OFFSET or WAIT
     - start
     -
     -

The search runs on both phases at once, on the decisions in ``d``. The
first step takes the sign at trim code 0, and five more set the magnitude
bits from 16 down to 1. Each step skips ``settle`` words after the trim
changes and then takes the majority of the phase's 8 decisions a word over
``window`` words. A majority of ones means that the summer's output is
above zero, so the code falls, and a positive code raises the summer's
output. The result lies within one step of the code where the phase's
decisions change, for a noiseless input. A phase that ends at ±31 with its
decision unchanged keeps that code and sets its railed bit in TRIM_STATUS,
and training goes on, because the residual offset may still be small.

The defaults suit the lane. The word that follows a trim change was decided
before the change reached the slicers, so ``settle`` must cover the trim
register, the DAC, the slicers, the demux and the 8:16 stage (about 5.6 ns,
4.4 words). The default of 8 words leaves about 4 ns to spare. In noise the
majority itself moves by about 1.25 sigma over the square root of the
decisions, so the window defaults to its largest value, 15 words (120
decisions a phase). The whole search takes 6 × 23 words, 177 ns.

The tap is driven as 0 during the search whatever TAP_CODE and
tap_override say, because a live tap feeds each summer the other phase's
last decision and the search would lock onto it. The tap's own loop and
LMS_STATUS keep their value. The check at code 63 must precede the search
because nothing else makes the input quiet: at that gain a 100 mVppd launch
puts about 300 mVppd at ``vga2``, above the detector's target. With
trim_override set, OFFSET skips that check too, so that a lane with known
trim codes can train on a live input.

To train the lane:

1. Hold ``rst_n`` low for a few cycles of ``ck1g5`` and release it. The codes
   take their reset values (AGC 32, tap 0, level 16, both trims 0).
2. Keep the far transmitter idle.
3. Change the start codes, ``LOCK_BAND``, the time-outs, the checker window
   or OFFSET_CAL if you need to. The ``lane`` bench trains from the reset
   values at both ends of the launch range.
4. Write 0x0003 to CTRL (``start`` with ``agc_track``).
5. Poll STATUS until ``state`` reads WAIT (3), then start PRBS7 on the
   channel within WAIT_TIMEOUT. The TAP step needs the error samples of real
   data, and the PRBS step checks the pattern.
6. Poll STATUS until ``done`` or ``fail`` is set. The logic bench turns the
   transmitter on 200 ns into WAIT.
7. After ``done``, read the trained codes in AGC_STATUS, LMS_STATUS and
   TRIM_STATUS. To
   watch the link, write 0x0022 to CTRL (``count_clear`` with ``agc_track``
   kept set) and read ERR_COUNT and WORD_COUNT later.

If training fails, ``fail_step`` and ``fail_reason`` say where and why. A
signal at the start fails OFFSET (OFFSET, active) and leaves both trims at 0.
A launch far below the range never makes the detector say "too large" at
code 63, so WAIT times out (WAIT, time-out), as it does when no signal comes.
The integrator's own top rail (AGC, railed) remains for a launch that the
detector sees only now and then at code 63. Data stuck at 0 with the
default CTRL of 0x0003 fails TAP on its time-out (TAP, time-out), because
the tap and level loops take only the samples whose paired bit is 1 and
never get one. With ``tap_override`` and ``elev_override`` set, TAP ends at
once and data stuck at 0 fails PRBS on its count of ones (PRBS, ones). At
630 mVppd the loop rests at code 0 with ``agc_floor`` set and training goes
on, because the VGA's gain still expands at large signals (see "Open
items").

To run the lane on fixed codes, write AGC_CODE, TAP_CODE, ELEV_CODE and
TRIM_CODE and set ``agc_override``, ``tap_override``, ``elev_override`` and
``trim_override`` in CTRL. The codes are driven while the bits stay set,
except that OFFSET and WAIT drive their own AGC code and the search drives
the tap as 0.

Results
-------

Every figure in this section comes from one whole ``signoff run
signoff/lane.toml``, made by ``.ci/run`` on a clean clone of commit f6068d5
with an empty HOME and pinned to two cores (the two-core CI run of f6068d5),
unless its section names another run. The figures hold for the circuits,
model and logic of that commit. The run ended in SIGNOFF OPEN, with the spec
stage at 69 of 72 items and the faults stage at 4 of 4. The three rows that
failed all stand in the pending list (see "Open items"). The sections on the
transistor lane, its training, the trim DAC, the input offset, the logic's
planted faults and the energy of the trim DACs come from the two-core CI run
of commit d6043f6 instead, which ended in SIGNOFF OPEN with the spec stage at
72 of 81 items and the faults stage at 5 of 5. The table of the transistor
lane comes from a later CI run of the shipped circuits, named there.

Each bench measures its own figures at each corner, because benches share no
results. The ``blocks`` bench measures every block on the schematic and
builds the corner's model from those figures. The ``lane`` bench repeats
that, runs the logic in Icarus around the model until training ends, and
then runs the whole transistor lane on the codes that the logic found,
started from its front end's operating point. The ``law`` bench measures the
gain law alone at the crossings of temperature, supply and resistors. The
``eye`` bench builds a statistical eye from the transistor responses of the
front end. The ``offset`` bench draws mismatch on the schematic, and the
``systematic`` bench runs the same search on the cells with no mismatch. The
``logic`` bench closes the logic's loops around the committed models, and the
``flow`` and ``place`` benches lay out the logic (see "Logic layout").

Transistor lane
~~~~~~~~~~~~~~~

The PRBS7 run at 100 mVppd simulates 31.9 ns (398 bit times, 361 of them
with data) and compares 254 bits with those sent. The run at 630 mVppd
simulates 21.7 ns (271 bit times) and compares 127 bits. Eyes are those of
the worse of the two summers, over the compared bits. Every figure comes
from the CI run of commit c3bd47a (``.ci/run`` on a clean clone with an empty
HOME and a copy of the shared lock beside it, on eight cores), on the
schematic of the shipped circuits with the input attenuator in its direct
setting, at the codes that the logic trained on the model of the same run,
both trim codes 0. The ``lane`` runs of commit 3ad4aef at ss and ff, and at
tt on the same circuits and benches before that commit, gave the same eye
heights at 100 mVppd and the same energy.

==================================================================  =====  =====  =====  =============================  ============================================
Figure                                                              tt     ss     ff     Limit                          Source
==================================================================  =====  =====  =====  =============================  ============================================
Bit errors, 100 mVppd                                               0      0      0      0                              schematic, 254 bits
Launch swing of that run, mVppd                                     100.0  99.6   100.4  at most 101                    schematic
Eye height at the summer, 100 mVppd, mV                             191.0  164.7  189.9  at least 40 at ss              schematic, 254 bits
Eye width at the summer, 100 mVppd, UI                              0.909  0.811  0.927  at least 0.4 at ss             schematic, 254 bits
Bit errors, 630 mVppd                                               0      0      0      0                              schematic, 127 bits
Launch swing of that run, mVppd                                     628.3  624.5  632.8                                 schematic
Eye height at the summer, 630 mVppd, mV                             217.2  205.2  170.0                                 schematic, 127 bits
Eye width at the summer, 630 mVppd, UI                              0.847  0.780  0.899                                 schematic, 127 bits
Energy, 100 mVppd run, pJ/bit                                       0.578  0.529  0.648  at most 1.3 at tt              schematic, 254 bits
Latency, launch of a bit to the ``ck1g5`` edge that samples it, UI  33.6   33.9   33.4                                  schematic
Main cursor h0 at the summer, lone bit, mV                          97.7   94.0   92.2                                  schematic
First post-cursor h1, lone bit, mV                                  16.0   17.9   14.2                                  schematic
Level DAC top over h0, 100 mVppd                                    2.85   2.68   3.42   at least 1.25                  schematic
Level DAC top over h0, 630 mVppd                                    2.48   2.34   3.04   at least 1.25                  schematic
Error samples checked against the summer, disagreeing               22, 0  23, 0  22, 0  at least 10, none disagreeing  schematic, 254 bits
The slicer's threshold against its modelled level, mV               0      0      -1     within 20                      schematic, 254 bits
Error slicer changes, 100 mVppd                                     68     70     46     at least 16                    schematic, 254 bits
Error slicer changes, 630 mVppd                                     24     18     24     at least 8                     schematic, 127 bits
Detector flip from a precharged start, codes from the trained code  1      1      1      at most 1                      schematic, three strobes a code at 100 mVppd
CPU time of the 100 mVppd run, s a simulated bit                    1.16   0.92   0.97                                  ngspice, one thread
==================================================================  =====  =====  =====  =============================  ============================================

The error check counts a sample when the summer lies more than 10 mV from
the error slicer's threshold at its instant. It takes that threshold within
20 mV of the level modelled from the threshold measured at two codes (design
note "Error pairing at ff met the level model's error").

The detector check runs the transistor front end (channel, pads, both VGAs
with the AGC DAC, the CTLE and summers as load, the detector and its
comparator) one code below and one code above the trained code, from a
precharged detector, with three strobes a code at evenly spread phases of
the pattern. In this check the majority said "too small" below and "too
large" above at every corner, so the flip lies within one code of the
trained code (row ``agc_flip``). With strobes taken after the detector has
settled, the detector still says "too small" more than one code above the
trained code at ss and ff, so a transistor AGC loop settles at more gain
than the code that the logic trains on the model (runs outside the project's
benches, not recorded here). The lane carries its bits at the trained codes.
Before the AGC DAC's replica loops were damped, the gain at tt rose over
several nanoseconds once a signal was present, and the flip there lay two
codes away (design note "VGA gain that rises over nanoseconds at tt").

The bench transmitter rests 1 mV on the side of a zero until its first bit.
With exactly no difference every slicer met a tie at its first decisions,
and at ff the transient stopped there (design note "Lane runs without an
operating point at ff").

Training on the model
~~~~~~~~~~~~~~~~~~~~~

The ``lane`` bench runs ``rx_logic`` in Icarus around the corner's model at
each launch, from the reset values with CTRL = 0x0003, with the transmitter
quiet until WAIT. The balance code is
the fractional code whose gain in the model meets the loop's target at that
launch. Tap codes are in sign and magnitude. The figures come from the
two-core CI run of d6043f6.

===========================================  =========  =========  =========  =================================
Figure                                       tt         ss         ff         Source
===========================================  =========  =========  =========  =================================
Trained AGC code, 100 mVppd                  54         51         57         logic on the model
Model's balance code, 100 mVppd              53.33      50.71      56.79      model
Trained tap code, 100 mVppd                  6          8          5          logic on the model
Trained level code, 100 mVppd                13         12         12         logic on the model
Trained trim codes, even and odd             0, 0       0, 0       0, 0       logic on the model
Training time, 100 mVppd, µs                 4.04       3.97       4.17       logic on the model
Trained AGC, tap and level codes, 630 mVppd  0, 9, 15   0, 11, 16  0, 9, 14   logic on the model, floor flagged
Training time, 630 mVppd, µs                 3.50       3.45       3.56       logic on the model
===========================================  =========  =========  =========  =================================

The training times include OFFSET (about 0.75 µs) and the 200 ns that the
bench waits in WAIT before it starts the transmitter. The model has no
offset, and the search ended at code 0 on both phases at every corner.
Every training ended in DONE with no error in its checker window of 16384
bits. These bits are the model's, not the transistor lane's. At 630 mVppd
every training ended at code 0 with ``agc_floor`` set, which misses the row
``agc_regulates_630`` (see "Open items").

Model
~~~~~

The ``blocks`` bench builds each corner's model from the block figures of
the same run. The statistical eye and the timing margin at 1e-12 are
estimates. They take the noise at the summer output from a ``.noise``
analysis of the schematic, 1.0 ps rms of random jitter and 0.10 UI peak to
peak of dual-Dirac jitter for the transmitter and clock together, at the
sampling phase of the pulse's peak, at the AGC and tap codes listed. No bits
are simulated for them.

==================================================================  ===========  ===========  ===========  ===========================  =========================================
Figure                                                              tt           ss           ff           Limit                        Source
==================================================================  ===========  ===========  ===========  ===========================  =========================================
Statistical eye height at 1e-12, mV                                 106.6        94.7         111.3        at least 40 (project's row)  model
Timing margin at 1e-12, UI                                          0.219        0.205        0.224        at least 0.15 (stretch)      model
Noise at the summer output, mV rms                                  4.13         3.66         4.00                                      schematic ``.noise``
AGC and tap codes of the statistical eye                            53, 6        51, 8        57, 7                                     model
Main cursor h0 and first post-cursor h1 at the summer, mV           120.1, 11.9  115.6, 15.1  120.6, 11.6                               model
AGC settling, worst launch step between 100 and 630 mVppd, µs       1.776        1.680        1.872        at most 2                    model, AGC loop with the logic's rules
Model's PRBS7 eye at the lane's codes, 100 mVppd, mV                195.2        166.6        196.6                                     model, no noise
Model eye against the transistor eye, 100 mVppd, %                  0.1          2.9          1.4          at most 20                   model and schematic, 254 bits
Model eye against the transistor eye, 630 mVppd, %                  1.4          7.4          1.9          at most 20 (project's row)   model and schematic, 127 bits
Statistical eye height at 1e-12, front end's responses, mV          107.9        96.1         114.5        at least 40                  model from schematic responses, ``eye``
Timing margin at 1e-12, front end's responses, UI                   0.218        0.203        0.226                                     model from schematic responses, ``eye``
AGC and tap codes of that eye                                       53, 6        51, 8        57, 7                                     ``eye`` bench
==================================================================  ===========  ===========  ===========  ===========================  =========================================

The figures come from the ``blocks`` and ``lane`` benches of the two-core CI
run of f6068d5. The model carries the VGAs' expansion, fitted on the
transistor chain at 560 mVppd at the law's code and at code 0, and the rest
of the large-signal excess that the ``model_large`` step measures, as a gain
on its cursors (design note "Error level step and the model's path at the top
launch"). With the expansion fitted only at the law's code, its eye at
630 mVppd had missed the transistors' by 23.3% at ff, because the loop rests
at code 0.

The ``eye`` bench gives the last three rows, which carry the row
``stat_eye_ctle``. It finds by bisection the code whose small-signal gain
brings 100 mVppd at the launch to the detector's 200 mVppd target, takes the
pulse of the pads, VGAs, CTLE and summer at that code from their AC responses
on the schematic, and computes the eye with its own ``.noise`` figure and the
jitter above. Its summer stays linear, with no limiter and no large-signal
excess, so its eye differs from the model's by up to 4 mV. It costs 18 to 40
CPU seconds a corner, which lets the planted CTLE fault run at every corner.

Blocks
~~~~~~

The ``blocks`` bench measures these on the schematic at each corner. The gain
law is measured at 100 MHz from the pads to the output of vga2, with vga2
loaded by the CTLE and the detector. Its decks give every node a 10 GΩ
shunt, because at ff some codes find no operating point without it. At tt
the shunt moves the gain by about 0.02 dB. The figures come from the
two-core CI run of f6068d5. The summer's limit and the statistical eye come
from the model built on these figures, with no bits simulated.

=======================================================================  ==============  =============  ==============  ============
Figure                                                                   tt              ss             ff              Limit
=======================================================================  ==============  =============  ==============  ============
VGA gain range, dB                                                       20.90           21.14          20.75           at least 20
Gain at codes 0 and 63, dB                                               -11.35, +9.55   -11.39, +9.75  -11.37, +9.39   at most -10.8, at least +9.2
Largest step between adjacent codes, dB                                  0.337           0.345          0.334           at most 0.35
Gain error from a straight line in dB, dB                                0.118           0.100          0.106           at most 1.5
Gain monotonic in the code                                               yes             yes            yes             yes
Gain at code 0 with a 560 mVppd sine at the pads, over small signal, dB  +5.54           +3.24          +8.65
The same at the law's code for 560, 280 and 88 mVppd, dB                 +5.79, +1.75,   +2.83, +0.59,  +8.88, +3.26,
                                                                         -0.07           -0.25          +0.10
VGA excess in mean power on PRBS7 near 560 mVppd at the pads, dB         2.99            1.45           4.99
The same at code 0, dB                                                   2.42            1.57           3.83
Wiper glitch, code 31 to 32 and back, mV                                 0.11            0.13           0.32
vga1 and vga2 bandwidth, GHz                                             19.0, 23.1      19.7, 25.8     21.7, 22.5
Pad capacitance a side, fF                                               150.0           161.7          138.2
CTLE peaking at 6.25 GHz over DC, dB                                     9.29            9.28           8.54
CTLE DC gain, dB                                                         -2.66           -2.82          -2.57
Summer gain                                                              2.23            2.02           2.38
Summer output time constant, ps                                          7.60            8.00           7.32
Summer output limit, mV                                                  269.1           300.9          233.5
Tap step, mV a code                                                      1.92            1.86           1.74
DFE loop, clock edge to 90% of the tap step at 20 mV, ps                 36.5            48.4           28.3            at most 75
Slicer clock to output at 20 mV, ps                                      28.4            38.1           21.3
Error level step, mV a code                                              8.95            8.11           10.18
Error level DAC top, mV                                                  277.4           251.1          315.5
Error slicer threshold over the DAC's level                              1.28            1.22           1.38
Detector slope, mV/dB                                                    12.3            7.07           18.3
Detector ripple at the strobe instants, mV                               1.31            0.17           8.50
Detector ripple at the strobe instants, AGC codes                        0.32            0.07           1.41
Detector settling after a 3 dB step, ns                                  19.4            30.3           13.0
Detector threshold ``vref``, V                                           0.442           0.370          0.490
Clock duty cycle, %                                                      50.3            50.5           50.3
Channel loss at 6.25 GHz, dB (model)                                     14.25           14.25          14.25           14.0 to 14.5
SPICE channel pulse against the FFT of its S21, % of peak                0.18            0.18           0.18            at most 5
=======================================================================  ==============  =============  ==============  ============

The capture margins of the back end come from the ``capture`` step at tt,
the only corner at which that step returns figures. Setup and hold are in
ps, after each flop's own setup and hold time.

=================================  =====  =====
Capture                            Setup  Hold
=================================  =====  =====
even decision retimed on ck180     35.4   107.5
error decision retimed on ck180    34.4   107.9
first demux stage, even            73.4   70.2
first demux stage, odd             67.4   77.9
second demux stage, worst of four  146.4  156.9
``err`` on ck1g5                   93.5   47.3
=================================  =====  =====

The ``trim`` step of the same bench in the two-core CI run of d6043f6 sweeps
the trim DAC on the even summer behind the CTLE over all 63 codes, one
operating point a code, with nominal devices. Its step and range are
referred to the summer input through the summer's gain at the same point.

==========================================================  =====  =====  =====  ==========================
Figure                                                      tt     ss     ff     Budget
==========================================================  =====  =====  =====  ==========================
Trim step at the summer input, mV a code                    0.504  0.657  0.391  4.5 sigma in 31 steps
Trim step at the summer output, mV a code                   1.126  1.325  0.931
Trim range at the summer input, ±mV (smaller side)          15.63  20.37  12.11
Range over the untrimmed offset's sigma                     5.8    7.3    4.7    at least 4.5
Largest step error, steps                                   0.014  0.094  0.008
Monotonic over the 63 codes                                 yes    yes    yes
DAC current at full code, mA                                0.163  0.160  0.169  at most 0.15 (not met)
Summer output common mode at full code, lower sign, V       0.518  0.465  0.576
Summer gain with the DAC at code 0                          2.23   2.02   2.38
Summer output time constant with the DAC at code 0, ps      7.74   8.24   7.42
DFE loop with the DAC on the summer, ps                     36.7   48.7   28.4   at most 75
==========================================================  =====  =====  =====  ==========================

Gain law at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

The ``law`` bench measures the 64-code gain law as the ``blocks`` bench does,
on the schematic at 100 MHz, and nothing else. It runs at each process corner
with temperature and supply crossed (-40 and 105 °C, 0.665 and 0.735 V) and
with the resistors 20% low and 20% high. A resistor crossing keeps the
process corner's own supply, temperature and capacitors. Four of the 18 runs
fall on a locked corner (ss at 105 °C and 0.665 V, ss with resistors 20%
high, ff at -40 °C and 0.735 V, ff with resistors 20% low) and repeat the
``blocks`` bench's figures there. The figures come from the two-core CI run
of commit f6068d5, and every row is met at every crossing. The gain is
monotonic in the code at every crossing.

======================  ===========  ================  =======================  ==============================
Crossing                Range, dB    Largest step, dB  Straight-line error, dB  Gain at codes 0 and 63, dB
======================  ===========  ================  =======================  ==============================
Limit                   at least 20  at most 0.35      at most 1.5              at most -10.8, at least +9.2
tt, -40 °C, 0.665 V     21.40        0.3424            0.017                    -11.62, +9.78
tt, -40 °C, 0.735 V     20.81        0.3351            0.111                    -11.38, +9.43
tt, 105 °C, 0.665 V     21.07        0.3430            0.105                    -11.35, +9.72
tt, 105 °C, 0.735 V     20.38        0.3340            0.215                    -11.01, +9.37
ss, -40 °C, 0.665 V     21.33        0.3442            0.042                    -11.53, +9.80
ss, -40 °C, 0.735 V     20.84        0.3358            0.116                    -11.37, +9.47
ss, 105 °C, 0.665 V     21.14        0.3447            0.100                    -11.39, +9.75
ss, 105 °C, 0.735 V     20.45        0.3351            0.209                    -11.06, +9.39
ff, -40 °C, 0.665 V     21.45        0.3439            0.032                    -11.69, +9.76
ff, -40 °C, 0.735 V     20.75        0.3343            0.106                    -11.37, +9.39
ff, 105 °C, 0.665 V     20.97        0.3405            0.109                    -11.28, +9.69
ff, 105 °C, 0.735 V     20.25        0.3327            0.229                    -10.91, +9.34
tt, resistors 20% low   20.89        0.3371            0.122                    -11.30, +9.59
tt, resistors 20% high  20.87        0.3399            0.119                    -11.35, +9.52
ss, resistors 20% low   20.60        0.3376            0.148                    -10.95, +9.64
ss, resistors 20% high  21.14        0.3447            0.100                    -11.39, +9.75
ff, resistors 20% low   20.75        0.3343            0.106                    -11.37, +9.39
ff, resistors 20% high  20.71        0.3336            0.110                    -11.40, +9.31
======================  ===========  ================  =======================  ==============================

Code 0 sits highest at 105 °C and 0.735 V (-10.91 dB at ff) and code 63
lowest with resistors 20% high at ff (+9.31 dB). The design note "Crossed
corners" gives the attempts behind this law.

Large signals
~~~~~~~~~~~~~

The specification's launch range reaches 630 mVppd, about 560 mVppd at the
pads. At the codes that such levels need, the triode devices work below
threshold and conduct more than their small-signal share as the sources
swing, and the tails leave saturation on the low side of the swing. The
cascade's gain then rises with the signal. The ``blocks`` bench measures it
with a 1 GHz sine at the pads, at the code that the small-signal law gives
for each level (table "Blocks", schematic):

======  ==================  ==================  ==================  ==================
Corner  560 mVppd, code 0   560 mVppd           280 mVppd           88 mVppd
======  ==================  ==================  ==================  ==================
tt      +5.54 dB            +5.79 dB, code 8    +1.75 dB, code 26   -0.07 dB, code 56
ss      +3.24 dB            +2.83 dB, code 7    +0.59 dB, code 26   -0.25 dB, code 55
ff      +8.65 dB            +8.88 dB, code 8    +3.26 dB, code 26   +0.10 dB, code 56
======  ==================  ==================  ==================  ==================

At the five crossings of ``make crossed`` (``doc/results/crossed.txt``, the
``blocks`` bench on f6068d5, schematic) the same step gave these, at the law's
code for each level (codes 25 or 26 and 55 or 56 for the two lower levels):

====================================  ==================  ==========  ==========
Crossing                              560 mVppd           280 mVppd   88 mVppd
====================================  ==================  ==========  ==========
ss, -40 °C, 0.665 V, passives high    +7.51 dB, code 8    +2.68 dB    -0.05 dB
ff, 105 °C, 0.665 V, passives low     +2.88 dB, code 7    +0.66 dB    -0.24 dB
ff, 105 °C, 0.735 V, passives low     +3.61 dB, code 7    +0.92 dB    -0.10 dB
ss, 105 °C, 0.665 V, passives low     +1.62 dB, code 6    +0.11 dB    -0.23 dB
ff, -40 °C, 0.735 V, passives high    +9.55 dB, code 8    +4.14 dB    +0.28 dB
====================================  ==================  ==========  ==========

The excess is largest at -40 °C with passives high, at ss and at ff.

The plan asks for at most 1 dB over the launch range. Four recorded attempts
did not reach it with a law that also holds at every crossing (design note
"Crossed corners", attempts table). Attempt 4 switched resistor legs into
vga1 by the code's upper bits and met 1 dB on test decks (+0.73, +0.39 and
+0.85 dB at code 0), but its law broke the step row at crossings of every
corner, so it was taken back out. At 630 mVppd the loop therefore rests at
code 0 at tt, ss and ff (row ``agc_regulates_630``, open), while the lane
still carries its bits there without error. The lane model carries the
expansion fitted on the transistor chain at 560 mVppd at two codes, the
law's code and code 0 where the loop rests, and takes each code's branches
linearly in the law's gain between them (design note "Error level step and
the model's path at the top launch").

Input offset
~~~~~~~~~~~~

The ``offset`` bench draws 100 mismatch samples at each corner. Every
transistor of a summer, its trim DAC, its slicer and, on the even phase, the
error slicer that loads it gets ``delvtrand`` of 25 mV/sqrt(nfin) times a
normal draw from a fixed seed. The samples alternate between the even phase
and the odd phase, whose summer carries no error slicer, as in the lane.
Each sample's threshold at the summer input is found by a coarse and then a
fine staircase of 0.2 mV with the slicer clocked at 6.25 GHz, the tap at code
0 and the trim at code 0. The bench also checks at each corner that 10 mV of
``delvtrand`` moves a diode by about 10 mV.

The bench then runs the logic's calibration on every sample. The samples go
in pairs, the even phase first, and ``offset_cal`` from ``rtl/`` runs in
Icarus with one instance a pair. Each search step replays the RTL from reset
on the decisions of the steps before it, up to the word that it needs next,
and writes the codes that it drives. One ngspice run a group of 25 samples
then simulates those codes with the input quiet and gives one word of
decisions, 8 a phase, which goes back to the RTL. The search takes six such
runs. Because each run starts settled at its codes and ngspice's devices are
silent, the bench sets the window to one word and the settling to none, where
the lane's defaults are 15 and 8. The residual offset at the code found is
then searched from a fine staircase of 0.2 mV around zero, or from the
coarse staircases when it lies beyond. The figures count every sample, so
both phases, and no sample is left out.

The ``systematic`` bench runs the same search once on the cells with no
mismatch and carries the row ``offset_systematic``, which bounds the
magnitude of that offset at 1 mV. It then runs the same calibration on the
nominal cells with four planted input offsets of -8.5, -3.2, +1.9 and
+6.7 mV and carries the row ``offset_trimmed_planted``, which bounds the
largest residual at the specification's 2 mV. It takes under a minute a
corner.

Both benches hold both references of the error slicer at 0.5 V, a level of
zero, so their figures leave out the error slicer's kickback into the even
summer. The lane runs the level at code 16 in the OFFSET step and at 12 to
16 after training, where the error slicer decides 0 at every strobe on a
quiet input.

===============================================  =====  =====  =====  ===================  ============================
Figure                                           tt     ss     ff     Limit                Bench
===============================================  =====  =====  =====  ===================  ============================
Untrimmed, mean plus three sigma, mV             8.58   9.04   8.26   at most 10           ``offset``, 100 samples
Untrimmed, sigma, mV                             2.69   2.81   2.60                        ``offset``, 100 samples
Untrimmed, mean, mV                              0.52   0.62   0.46                        ``offset``, 100 samples
Trimmed, mean plus three sigma, mV               0.95   1.24   0.74   at most 2            ``offset``, 100 samples
Trimmed, sigma, mV                               0.30   0.38   0.23                        ``offset``, 100 samples
Trimmed, mean, mV                                0.04   0.10   0.06                        ``offset``, 100 samples
Trimmed, worst sample, mV                        -0.81  0.88   0.65                        ``offset``, 100 samples
Trim codes found, lowest and highest             -14,   -11,   -18,                        ``offset``, 100 samples
                                                 11     8      14
Trim codes found, sigma                          5.11   3.99   6.57                        ``offset``, 100 samples
Railed phases                                    0      0      0                           ``offset``, 100 samples
Offset with no mismatch, mV                      0.015  0.147  -0.07  magnitude at most 1  ``systematic``
Worst residual of four planted offsets, mV       0.40   0.60   0.40   at most 2            ``systematic``
===============================================  =====  =====  =====  ===================  ============================

All figures are from the schematic, in the two-core CI run of d6043f6. At
the lane's level codes the error slicer's kickback puts the even phase's
offset with no mismatch beyond 1 mV in magnitude at tt, ss and ff, and
brings the even phase's own untrimmed figure close to the 10 mV limit (runs
outside the project's benches, not recorded here). The odd phase, whose
summer carries no error slicer, holds the 1 mV bound. The residual is one
trim step of the search at most for a monotonic DAC and a noiseless slicer,
plus the DAC's own mismatch and the slicer's memory. No sample railed. With
the trim DAC at code 0 on every summer the untrimmed figure rose from 8.35,
8.68 and 8.21 mV (two-core CI run of f6068d5, without the DAC and with the
error slicer on every sample) and stays under its limit.

Logic bench
~~~~~~~~~~~

The ``logic`` bench (cocotb on Icarus) runs the logic around the committed tt
model in ``tests/cases/lane_model_tt.json`` with fixed seeds. The bench's
transmitter starts quiet and is turned on 200 ns after the sequencer enters
WAIT, as a host would. While it is quiet, each phase's summer output is the
case's offset plus the trim code times the trim step, plus the model's noise,
less the tap's weight times the other phase's last decision. The committed
models carry no trim step, so the bench's own cases use 0.95 mV at the summer
output, a test input near the design's step of about 1.0 mV.

The cases are a reset test with every register's reset value, training at
100 mVppd followed by launch steps up and down with tracking and a step
beyond the floor and back, training at 630 mVppd, a reset during the AGC
step, the integrator against its Python model decision by decision, and these
cases of the offset loop:

* five pairs of offsets of both signs from 0.4 to 27.3 mV, searched without
  noise (every code within one step of its flip point) and with the model's
  noise (within one step plus three times the vote's own spread, 2.6 codes
  at tt), then a training to DONE on the last pair
* offsets 2 steps past each rail, which end in DONE with both railed bits set
* PRBS7 present at the start, which must fail at OFFSET with reason active
  and leave both trims at 0
* tap code 5 through the override, which must give the trims of tap code 0,
  with the tap output at 0 throughout the search
* a reset in the middle of the search, followed by a clean calibration and
  training
* a transmitter that never starts, which must fail at WAIT on its time-out
  after WAIT_TIMEOUT decisions

Four cases must fail: a launch of 10 mVppd (the detector never says "too
large" at code 63, so WAIT times out), data stuck at 0 with ``tap_override``
and ``elev_override`` set, the live input and the silent transmitter. The
bench then repeats both trainings and their steps at the committed tt, ss
and ff models with seeds 1 to 10, each through OFFSET and WAIT with offsets
of 0. A repeated case that misses a check is printed with its corner, seed
and check and counted in ``train_seed_misses``, not in the failures. A
repeat that gives no result counts as a failure. Every figure below is from
the logic on the committed models, not from the transistor lane, in one run
of ``signoff sim signoff/lane.toml logic`` on the offset loop's RTL before
it was committed.

==========================================================  ============  ================
Figure                                                      Value         Limit
==========================================================  ============  ================
Cases run, failed                                           16, 0         at least 4, none
Outputs unknown after reset                                 0             0
Training time at 100 mVppd, µs                              3.879
Tracking settled after the launch step up and down, µs      1.610, 1.682
Training time at 630 mVppd, µs                              3.452
Largest trim error without noise, codes                     0.84          1
Largest trim error with 4.46 mV of noise, codes             1.32          2.61
Repeated cases at tt, ss and ff over seeds 1 to 10, missed  150, 2
==========================================================  ============  ================

A live input at the start failed OFFSET 0.028 µs after the start, at the
first decision. A transmitter that never started failed WAIT after 2.03 µs
with WAIT_TIMEOUT at 64, and a launch of 10 mVppd failed WAIT after the
default 1024 decisions, 33.5 µs into training. Data stuck at 0, with both
overrides set, failed the PRBS step on its count of ones. The two repeated
cases that missed are the 630 mVppd training at the ff model with seed 3
(tap 6 against an h1 of 3.59 tap steps) and the 100 mVppd training at the ff
model with seed 10 (tap 1 against 4.37), each outside the bench's own check
of two codes. Both are the tap's dither of finding L14. The miss at the ff
model with seed 7 of earlier runs no longer occurs, because OFFSET and WAIT
move every later decision.

Planted faults
~~~~~~~~~~~~~~

The same run applied four planted faults, each to a copy of the project, and
reran only the row that each must fail. Each was caught. The fifth, on the
trim DAC, was applied in the two-core CI run of d6043f6.

================================================================  ==========================================================  ======================
Fault                                                             Caught by                                                   tt, ss, ff
================================================================  ==========================================================  ======================
one device of the summer's main pair at 128 fins in place of 256  offset with no mismatch, at most 1 mV (schematic,           33.1, 40.8, 26.0 mV
                                                                  ``systematic`` bench)
CTLE degeneration capacitor written 50 fF in place of 500 fF      statistical eye from the front end's responses, at least    -12.8, -10.8, -8.6 mV
                                                                  40 mV (model from schematic responses, ``eye`` bench)
sign of the LMS tap vote reversed                                 logic bench failures, none (logic on the models)            3 failures (no corner)
OCV derate set on cell delays only, nets left without it          derate read back, at least 5% (placed logic, ``place``      0% (no corner)
                                                                  bench)
trim DAC's sign switches on the wrong summer outputs              worst residual of four planted offsets after calibration,   23.8, 28.6, 20.4 mV
                                                                  at most 2 mV (schematic, ``systematic`` bench)
================================================================  ==========================================================  ======================

With the tap vote reversed, 60 of the 150 repeated cases also missed, each
with the tap at -31. With the CTLE capacitor at 50 fF the CTLE peaks by only
0.43 to 1.31 dB at 6.25 GHz.

Stretch rows
------------

Neither stretch row gates a release. Both are met in the two-core CI run of
f6068d5.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Source and assumptions
   * - Timing margin at a BER of 1e-12, UI
     - 0.219
     - 0.205
     - 0.224
     - at least 0.15
     - model estimate with the noise at the summer output of 4.13, 3.66 and
       4.00 mV rms (schematic ``.noise``), 1.0 ps rms random jitter and
       0.10 UI peak to peak dual-Dirac jitter, at 100 mVppd launch
   * - Energy, pJ/bit
     - 0.577
     - 0.527
     - 0.648
     - at most 0.9 at tt
     - schematic, the 100 mVppd PRBS7 run, 254 bits compared

The margin is the smaller of the two distances from the pulse's peak to the
walls of the bathtub at 1e-12. The bathtub plot below shows both walls at
each corner. The ``blocks`` bench takes the AGC and tap codes that the model
plans from its own pulse (tap 6, 8 and 7 at tt, ss and ff), which are not
always the codes that the logic trains in the ``lane`` bench (tap 6, 7 and 5).

Energy
------

In the two-core CI run of f6068d5 the lane drew 10.3 mA from its supply at
tt during the 100 mVppd PRBS7 run on the schematic (254 bits compared), the
bias generator included, which is 0.577 pJ/bit at 12.5 Gb/s. The ``blocks``
bench of the same run gives the split below at tt, on the schematic. Their
sum is 10.12 mA, with both summers at tap code 0.

=============================================================  =================
Block                                                          Current at tt, mA
=============================================================  =================
vga1, vga2                                                     2.42, 2.02
agc_dac, with its replicas and servos                          0.20
ctle                                                           2.00
two summers at tap code 0                                      2 x 1.07
four slicers (even, odd, error and the detector's comparator)  4 x 0.19
clkbuf, clkdiv with the demux                                  0.17, 0.05
pdet                                                           0.16
bias generator                                                 0.21
=============================================================  =================

With the full tap code each summer draws 1.35 mA at tt. Each trim DAC draws
nothing at code 0, where the lane's trained codes lie, and 0.163, 0.160 and
0.169 mA at full code at tt, ss and ff (``blocks`` bench of the two-core CI
run of d6043f6). In that run the lane's 100 mVppd PRBS7 run, with both trim
DACs in place, gave 0.577 pJ/bit at tt.

Wire loads
----------

Nothing analog is drawn on this kit, so every local net carries an estimated
0.15 fF of wire load. ``make wireload`` runs the ``lane`` and ``offset``
benches at each corner with every wire load doubled to 0.3 fF and writes
``doc/results/wire_load.txt``, failures included. The doubled columns come
from that study on commit 1dc1a24, and for the lane at ff from its rerun on
commit 3b5d68c (``doc/results/wire_load_lane_ff.txt``). The nominal columns
come from the clean-clone CI run of ac0f874, whose circuits are those of
1dc1a24. All of these commits predate the AGC DAC's switch trees, and the
study was not run again on 54aafa2. Eyes are those of the worse summer on the
schematic at 100 mVppd, 254 compared bits of PRBS7. The offset is the mean
plus three sigma over 100 mismatch samples on the schematic. The statistical
eye comes from the model built from each run's own block figures.

====================================  ===========  ===========  ===========  ===========  ===========  ==============
Figure                                tt, nominal  tt, doubled  ss, nominal  ss, doubled  ff, nominal  ff, doubled
====================================  ===========  ===========  ===========  ===========  ===========  ==============
Eye height at the summer, mV          188.9        188.4        174.2        173.8        175.6        175.7
Eye width at the summer, UI           0.927        0.925        0.890        0.867        0.931        0.930
Bit errors, 100 and 630 mVppd         0, 0         0, 0         0, 0         0, 0         0, 0         0, run stopped
Input offset, mV                      8.35         8.35         8.63         8.64         8.21         8.21
Statistical eye at 1e-12, mV (model)  111.6        111.2        105.9        102.8        100.5        101.0
Trained AGC, tap and level codes      50, 5, 16    50, 5, 17    47, 6, 17    47, 8, 17    53, 7, 13    53, 7, 13
====================================  ===========  ===========  ===========  ===========  ===========  ==============

The extra load closes the eye at the summer by less than 1 mV and by at most
0.023 UI, and moves the offset by at most 0.01 mV. The eye and the offset
margin are therefore not sensitive to the wire-load estimate.

The lane with doubled loads was run again on the present VGAs and CTLE, at
tt on commit 9091196, whose circuits are those of f6068d5 (``tclsh
scripts/wireload.tcl --benches lane --corners tt``, results in
``doc/results/wire_load_lane_tt.txt``), and at ff on commit fd72805
(``signoff sim signoff/lane.toml lane --corner ff --at cwire=0.3e-15``),
schematic, 254 and 127 bits:

==============================================  ============  ============
Figure, doubled loads                           tt            ff
==============================================  ============  ============
Bit errors, 100 and 630 mVppd                   0, 0          0, 0
Eye height, 100 mVppd, mV                       194.6         191.2
Eye height, 630 mVppd, mV                       219.8         143.2
Error slicer changes, 100 / 630                 46, 29        70, 19
Detector flip from a precharged start, codes    1             1
==============================================  ============  ============

The error slicer changes at both launches, and in the strobe check from a
precharged start the detector flips within one code of the trained code (see
"Transistor lane" for a settled detector). The ff run predates the damped
replica loops of the AGC DAC and was not repeated. The ff runs had stopped
on their time step until the bench transmitter rested 1 mV off zero before
its first bit, because every slicer met an exact tie at its first decisions
(design note "Lane runs without an operating point at ff").

Plots
-----

``make plots RUN=<spec folder> NAME="<run name>"`` draws every plot below
from the run folders of one whole ``signoff run`` and writes the run's name
into each image. The plots here come from the two-core CI run of d6043f6,
which predates the input attenuator, so the summer eyes are those of the
lane before it (see "Transistor lane" for the eyes of the shipped lane).
The routed logic under "Logic layout" comes from another run, named there.
The generator checks each model figure that it draws against the figure that
the run printed and fails if they differ.

.. figure:: plots/channel_loss.png

   Insertion loss of the host channel (model). The run's ``blocks`` bench
   printed the same 14.25 dB at 6.25 GHz.

.. figure:: plots/gain_law.png

   VGA gain against the AGC code at each corner, from the pads to vga2 at
   100 MHz (schematic, ``blocks`` bench).

.. figure:: plots/eye_tt.png

   Differential outputs of the two summers at tt during the 254 compared bits
   of the 100 mVppd PRBS7 run, cut one UI either side of each slicer's clock
   edge (schematic, ``lane`` bench, no noise).

.. figure:: plots/eye_ss.png

   The same at ss (schematic, 254 bits).

.. figure:: plots/eye_ff.png

   The same at ff (schematic, 254 bits).

.. figure:: plots/bathtub.png

   Bit error rate against the sampling phase at each corner, from the model
   that the ``blocks`` bench built, at the AGC and tap codes and with the
   noise listed, 1.0 ps rms random jitter and 0.10 UI peak to peak dual-Dirac
   jitter. The dots are the walls at 1e-12, and the margins agree with the
   timing margin row. These are estimates, and no bits are simulated.

.. figure:: plots/training.png

   AGC code, signed tap, error level code and sequencer state against time
   while ``rx_logic`` trains in Icarus around each corner's model at
   100 mVppd (logic on the model, ``lane`` bench). The trace holds a point
   each time a code or the state changes, and ends at DONE.

Logic layout
------------

``rx_logic`` is laid out by the stock OpenROAD flow of the ASAP7 platform.
You run it with ``make flow``, which calls ``flow/flow.tcl`` with
``flow/config.mk`` and ``flow/constraint.sdc`` and writes every output under
the run folder that you give it (``build/flow`` by default). The flow stops at
its finish stage. Its ``make lvs`` target fails as installed, so it is not run
and no LVS of the logic is claimed.

The byte clock ``ck1g5`` enters at 1.5625 GHz (640 ps). The word clock
``ckw`` at 781.25 MHz is a generated clock on the inverter behind the divider
flop in ``rx_deser``, because the clock tree builder crashes on a clock
defined at the flop's own output. The port budgets are below. Times are in ps,
as the ASAP7 constraints are.

=================================  =========  ================  ===============================
Ports                              Clock      Delay, max / min  Reason
=================================  =========  ================  ===============================
``d[7:0]``, ``err``                ``ck1g5``  150 / 20          launched on the rising edge by the
                                                                analog demux, captured on the
                                                                falling edge
``rst_n``                          ``ck1g5``  320 / 0           released through two flops
``agcdec``                         ``ckw``    640 / 0           passes two flops before use
``reg_addr``, ``reg_wdata``,       ``ckw``    512 / 0           host bus on the forwarded ``ckw``
``reg_write``, ``reg_rdata``
``agc``, ``tap``, ``elev``,        ``ckw``    512 / 0           DACs and status settle over many
``ckdet``, ``done``, ``fail``                                   word clocks
=================================  =========  ================  ===============================

Synthesis runs at the slow corner. Setup and hold are repaired at the slow
and fast corners with a 15 ps hold margin, and a 5% on-chip-variation derate,
early and late on cells and nets, is set in the constraints. The flow uses the
kit's super-low-threshold cells, because with the regular cells the AGC
integrator's lock check took 1.70 ns at the slow corner against the word
clock's 1.28 ns. The ``flow`` bench reads the derate back from the routed
timing rather than from the constraint file.

Every cell is padded by one site at placement, at a target density of 0.70,
and half the metal 2 and metal 3 tracks are held back from global routing
(the platform holds back a quarter). The padding spreads the pins on metal 1
for the detailed router, which then starts from fewer violations. In one run
of each on the same machine this cut the detailed router's CPU from 980 to
623 seconds and the ``flow`` bench's from 1,384 to 903 seconds, with 0 route
violations and positive slack in both (design note "Two-core CI over its time
after the offset loop").

In the two-core CI run of f6068d5 the ``flow`` bench timed the routed
layout with its extracted parasitics, one corner loaded at a time.

============================  ===========  ==============
Figure                        Value        Limit
============================  ===========  ==============
Route violations              0            0
Setup slack, slow / fast      82 / 173 ps  at least 0
Hold slack, slow / fast       33 / 16 ps   at least 0
Derate read back              5.0%         at least 5%
Cells                         5,832
Core area                     1,295 um2
Die                           38.1 um sq.
Utilisation                   50.3%
============================  ===========  ==============

The cell count includes 333 tap cells, one tie cell for each flop's
asynchronous set pin and 323 hold buffers.

The ``place`` bench runs the same flow only as far as placement, so it
carries the planted layout fault. In the same run it took 112 CPU seconds
against 1,092 for the ``flow`` bench. It times the placed design at the slow
and the fast corner with ideal clocks and with wires estimated from placement
with the platform's layer RC, and reads the derate back as the ``flow`` bench
does. Hold is printed but has no row, because the flow repairs hold only after
the clock tree is built. Before that, hold at the slow corner misses by about
3 ps, on the reset synchroniser's removal check. The figures below come from
the two-core CI run of f6068d5.

============================  ================  ==============
Figure                        Value             Limit
============================  ================  ==============
Setup slack, slow / fast      121.4 / 137.5 ps  at least 0
Hold slack, slow / fast       -2.9 / 1.4 ps     no row
Derate read back              5.0%              at least 5%
============================  ================  ==============

The planted layout fault, which leaves the net delays without the derate,
reads a derate of 0 at placement and so fails the ``place`` bench's derate
row.

.. figure:: plots/logic_layout.png

   ``rx_logic`` routed on ASAP7, from the ``flow`` bench's run on commit
   b3ef88f (metal 2 to metal 7). ``make plots`` does not draw this plot, and
   the layout of the two-core CI run of f6068d5 is not drawn.

Limits of the work
------------------

- Nothing analog is drawn on this kit. Every analog figure is pre-layout,
  with estimated wire loads of 0.15 fF a net, and no figure comes from an
  extracted netlist.
- ngspice's devices are silent in transient, so no noise enters the
  transistor lane's eyes or its bit errors. Noise enters only the model,
  through the ``.noise`` figure at the summer output.
- A transistor run of 254 or 127 bits proves no low error rate. It shows
  that the lane carries those bits on the trained codes.
- Error rates and margins at 1e-12 come from the model. They are estimates
  that hold only for the noise and jitter stated with them.
- Mismatch is drawn in the ``offset`` bench alone, on a summer, its trim DAC,
  its slicer and, on the even phase, the error slicer, and in ``make
  trimlane`` on one phase of the lane. The replicas and servos of the AGC DAC get none. A 10 mV threshold
  shift on the vga2 replica's 6-fin degeneration device moves the gain at
  code 0 by -0.19 dB and at code 63 by -0.78 dB at tt.
- The reference currents, the clock and ``vref`` come from the bench, and
  the bias generator is a bench subcircuit of kit devices.
- The channel is the project's own RLGC model of a host trace and edge
  connector. No compliance with any standard is claimed.
- Every transistor bench but ``law`` runs at the three locked corners only,
  so at the crossings a sign-off run measures the gain law alone. Outside
  CI, ``make crossed`` measured the other block figures at five crossings and
  ran the lane at one of them, on commit f6068d5, and the offset was measured
  at two crossings on commits 901e4f1 and 525dae5.

Open items
----------

These stand in ``signoff/pending``. In the two-core CI run of d6043f6 the
rows that fail are ``agc_regulates_630`` at tt, ss and ff and the eight rows
of the input attenuator, which nothing measured then. Since then the
attenuator is built, and its six rows of the setting change are met in
single-bench runs. The two rows of the amplitude-step test are not built,
and ``agc_square_rails`` would fail with the built logic. Every other row is
met at tt, ss and ff and at every crossing of the ``law`` bench. The other
items are figures of the plan's budgets and reviews, study runs, two repeated
cases of the logic bench and the time of the two-core CI run.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - AGC at the top of the launch range (``agc_regulates_630``)
     - Training at 630 mVppd ends at code 0 with ``agc_floor`` set at tt, ss
       and ff, because the cascade's gain with 560 mVppd at the pads stands
       2.8 to 8.9 dB above its small-signal law at the code that the law
       gives (see "Large signals"). At ss with 105 °C, 0.665 V and passives
       low it ended at code 5. Four attempts at the large-signal gain are
       recorded in the design note "Crossed corners".
   * - Input attenuator in the logic (``agc_square_settle``,
       ``agc_square_rails``)
     - The attenuator is built and its setting changes meet
       ``agc_setting_step`` and ``agc_setting_monotonic`` at tt, ss and ff and
       at every crossing in single-bench runs of ``blocks`` and ``law``
       through ``signoff sim`` on commits 299b911 and 3ad4aef, which share
       their circuits and benches (schematic, design note "Input
       attenuator"). The logic has no setting bit yet, so the lane runs in the
       direct setting and the amplitude-step test is not built. With the
       built logic the AGC already rests on code 0 at 630 mVppd
       (``agc_regulates_630``), so every 630 mVppd half period of the test
       would end on a rail and ``agc_square_rails`` fails now, not only for
       want of its test.
   * - Pad and attenuator budget (``pad_term_budget``)
     - The pass devices bring each pad to 165.3, 176.2 and 155.0 fF at tt, ss
       and ff against about 155 to 160 fF in the plan, and the selected path
       into vga1's gates reaches 23.1, 17.7 and 29.0 GHz against at least
       20 GHz (``blocks`` through ``signoff sim`` on commit 299b911,
       schematic).
   * - CI time on two cores (``ci_two_core_time``)
     - The two-core CI run of d6043f6 took 127.3 minutes against 100. Decks
       of five samples, a padded flow and shorter lane runs cut the work
       since, and the run of 1ce302d took 115.3 minutes and 213.0 CPU
       minutes, the lane bench at a slow hour of this machine (design note
       "Two-core CI over its time after the offset loop"). No two-core run
       has yet ended within 100 minutes.
   * - Trim DAC budget (``trim_dac_budget``)
     - Each trim DAC draws 0.163, 0.160 and 0.169 mA at full code at tt, ss
       and ff against its budget of 0.15 mA, because its step is sized for
       4.5 sigma of the untrimmed offset at ff (design note "Trim DAC stacks
       slow the offset bench"). The lane's trained codes lie near 0.
   * - VGA large-signal gain (``vga_large_signal``)
     - The plan asks for at most 1 dB over the small-signal law over the
       launch range. The figures are under "Large signals".
   * - Repeated training at ff, seeds 3 and 10 (``logic_seed_ff_3``,
       ``logic_seed_ff_10``)
     - The logic bench's 630 mVppd training at the ff model with seed 3 ends
       with tap 6 against an h1 of 3.59 tap steps, and its 100 mVppd training
       with seed 10 with tap 1 against 4.37, outside the bench's check of two
       codes. The tap counts as settled after four reversals of its step, so
       its last code is wherever its dither stands at the fourth reversal.
       The stopping rule is unchanged. Seed 7, a miss before the OFFSET and
       WAIT steps moved every seed's draws, now passes.
   * - Detector strobe sweep (``strobe_sweep``)
     - ``make strobe_sweep``, 16 decisions at the trained code and at ±1, ±2
       and ±3 codes, was not run. It costs about 12 to 18 CPU hours.
   * - Detector ripple at ff (``pdet_ripple_ff``)
     - 1.41 codes (8.50 mV), above the one code aimed at, because the
       detector's mirror poles follow the diodes' gm.
   * - Common-mode window (``common_mode_window``)
     - CML outputs are budgeted between 0.45 and 0.55 V. The summer's output
       sits at 0.596 V at ff and the CTLE's at 0.430 V at ss and 0.566 V at
       ff (table "Blocks"). The slicers resolve at these levels.
   * - Summer budget (``summer_budget``)
     - Each summer draws 1.35 mA at tt with the full tap code against its
       budget of 1.2 mA, and its gain spreads from 2.02 to 2.38 against a
       budget of 2.
   * - AGC DAC budget (``agc_dac_budget``)
     - The DAC with its replica servo draws 0.20 mA at tt against its budget
       of 0.15 mA. The energy row is met.

The release check, ``signoff run signoff/lane.toml --release``, ended in
SIGNOFF PASS on a clean clone of commit 4cce8d7, with the spec stage at 49 of
49 items and the faults stage at 4 of 4. That commit had none of the rows of
the crossings, the trimmed offset or the AGC at 630 mVppd. No release check
of f6068d5 was run.

A second DFE tap, and the logic and model of the input attenuator, are later
work.
