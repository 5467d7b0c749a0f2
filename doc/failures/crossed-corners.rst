Crossed corners
===============

The three locked corners pair slow process with 105 C and resistors and
capacitors 20% and 10% high, and fast process with -40 C and both low. The
specification's ranges also allow process, temperature and passives to cross.
Five such crossings were run once with the ``blocks`` bench on the schematic,
outside CI, and the two temperature crossings also with the ``offset`` bench.
Three of them miss rows. At two of them the ``blocks`` bench first stopped in
its detector step, which now reruns a stopped deck at half its step limit, and
both were run again to their ends.

Runs
----

Every run was made with ``signoff sim`` from a clean clone of commit 901e4f1
(the last two rows from a clean worktree of commit 525dae5, whose detector step
reruns a stopped deck), each bench in its own output folder, three benches side by side with at most
three ngspice processes at once, on a machine shared with other runs. Wire
loads stay at 0.15 fF.

==================  =======  ======  =====  ======  ======  ======  ==========  ===================
Crossing            Process  vdd, V  T, C   rscale  cscale  Bench   Wall, min   End
==================  =======  ======  =====  ======  ======  ======  ==========  ===================
ss cold             ss       0.665   -40    1.2     1.1     blocks  29.7        all steps
ss cold             ss       0.665   -40    1.2     1.1     offset  13.7        all steps
ff hot              ff       0.665   105    0.8     0.9     blocks  26.5        all steps
ff hot              ff       0.665   105    0.8     0.9     offset  14.0        all steps
ff hot, 0.735 V     ff       0.735   105    0.8     0.9     blocks  9.6         stopped in ``pdet``
ss, low passives    ss       0.665   105    0.8     0.9     blocks  22.0        all steps
ff, high passives   ff       0.735   -40    1.2     1.1     blocks  19.6        stopped in ``pdet``
ff hot, 0.735 V     ff       0.735   105    0.8     0.9     blocks  27          all steps
ff, high passives   ff       0.735   -40    1.2     1.1     blocks  29          all steps
==================  =======  ======  =====  ======  ======  ======  ==========  ===================

The commands, in the order of the table::

   signoff sim signoff/lane.toml blocks --corner ss --at temp=-40 --out build/crossed/ss_cold
   signoff sim signoff/lane.toml offset --corner ss --at temp=-40 --out build/crossed/off_ss_cold
   signoff sim signoff/lane.toml blocks --corner ff --at temp=105 --at vdd=0.665 --out build/crossed/ff_hot
   signoff sim signoff/lane.toml offset --corner ff --at temp=105 --at vdd=0.665 --out build/crossed/off_ff_hot
   signoff sim signoff/lane.toml blocks --corner ff --at temp=105 --out build/crossed/ff_hot_hv
   signoff sim signoff/lane.toml blocks --corner ss --at rscale=0.8 --at cscale=0.9 --out build/crossed/ss_rc
   signoff sim signoff/lane.toml blocks --corner ff --at rscale=1.2 --at cscale=1.1 --out build/crossed/ff_rc

Each ``--at`` sets one parameter, and the run's folder is named after them
(``build/crossed/ss_rc/spec/blocks/ss_cscale_0.9_rscale_0.8``, for example).

Seen
----

The table holds every row that misses (in bold) or comes within 10% of its
limit at a crossing. The locked corners' figures come from the clean-clone CI
run of commit 114b55b, which differs from 901e4f1 only in the lane bench. The
VGA figures come from the ``vga`` step on the schematic. The eye, the timing
margin and the AGC settling come from the model that the ``model`` step builds
from the schematic's block figures, with 1.0 ps rms of random jitter and
0.10 UI of deterministic jitter. The eye is statistical, from the pulse response, so no bits are
simulated for it.

==================  =======  ===================  =========  =========  ============  =========  ============
Row                 Limit    tt, ss, ff           ss cold    ff hot     ff hot,       ss, low    ff, high
                                                                        0.735 V       passives   passives
==================  =======  ===================  =========  =========  ============  =========  ============
vga_gain_range, dB  >= 20    20.80, 20.96, 20.69  21.34      20.70      **19.08**     **19.21**  20.69
agc_step, dB        <= 0.35  0.336, 0.337, 0.337  **0.355**  0.332      0.337         **0.359**  0.336
stat_eye, mV        >= 40    111.6, 105.9, 100.5  105.8      59.2       58.6          **32.2**   127.7
timing_margin, UI   >= 0.15  0.233, 0.229, 0.225  0.223      0.172      0.159         **0.131**  0.218
==================  =======  ===================  =========  =========  ============  =========  ============

``timing_margin`` is a stretch row. The steps above 0.35 dB lie at codes 0 to 3
at ss cold (0.355, 0.352 and 0.350 dB) and at codes 18 to 20 with low passives
(0.359 and 0.353 dB). The channel rows print 14.25 dB of loss (window 14.0 to
14.5 dB) and 0.18% of pulse error at every crossing, as at the locked corners.
Every other row that the crossings measured holds with more than 10% to spare:
the straight-line error at most 0.59 dB, the DFE loop at most 46.6 ps, the AGC
settling at most 1.744 µs, and monotonic gain everywhere. The offset bench gives
8.45 mV at ss cold and 8.72 mV at ff hot (limit 10 mV, 100 samples each).

The capture rows are measured at tt alone, because the ``capture`` step returns
nothing at any other corner, so no crossing prints them.

Cause
-----

Gain range and step with low resistors at 105 C
   Run again with the servo nodes printed, the ``vga_gain`` decks of the low
   passives run show that the vga2 replica stands 0.7 to 2 mV above its target
   from code 0 to 33, with ``vc2`` at 0.12 to 0.21 V, where the triode device
   is off. The same decks with the ss corner's passives hold the replica within
   0.1 mV of its target at the codes checked (0, 1, 19, 32 and 33), with
   ``vc2`` near 0.31 V.

   ====  ==============  ==============  ======================  ======================
   Code  vc1, V          vc2, V          vga2 replica less       Gain, dB
         low / ss        low / ss        target, mV, low / ss    low / ss
   ====  ==============  ==============  ======================  ======================
   0     0.227 / 0.318   0.157 / 0.306   +1.27 / +0.01           -8.43 / -9.96
   19    0.408 / 0.409   0.153 / 0.311   +1.37 / -0.02           -2.74 / -3.68
   33    0.573 / 0.490   0.205 / 0.318   +0.68 / -0.09           1.42 / 0.96
   63    0.574 / 0.490   0.590 / 0.488   -7.34 / -4.22           10.77 / 11.00
   ====  ==============  ==============  ======================  ======================

   The resistor floors set the cascade's lowest gain. With every resistor a
   third below its ss value, the constant-gm reference does not hold gm·R. In
   the CTLE, which takes its current from the same reference, the current
   rises by only 32% (1.83 to 2.42 mA), and the gain at 6.25 GHz falls by
   2.5 dB where the smaller loads alone take 3.5 dB, so gm rises by about 12%
   and gm·R falls by about a quarter. The VGA stages take their current from
   the same reference, so their floors degenerate less too, and with the
   triode devices off the cascade reaches only -8.43 dB at code 0, against
   -9.96 dB at ss. The cascade servo then rests below threshold, and below
   code 33 the gain follows vga1's own targets at taps 14 to 46, whose step
   from tap 32 to 33 is wider than the rest. At the top, ``vc2`` reaches
   0.59 V and the replica stays 7.3 mV short, so code 63 gives 10.77 dB.

   At ff, 105 C and 0.735 V the ``vga_gain`` decks show the same case. At code
   0 both replicas stand above their targets (by 1.9 mV for vga1 and 1.9 mV for
   the cascade) with ``vc1`` and ``vc2`` at 0.16 V, and code 0 gives -8.59 dB.
   At 0.665 V the same process and temperature give -9.74 dB at code 0 and
   meet the row.

Step at ss and -40 C
   Both servos stay in range (``vc1`` and ``vc2`` at 0.38 V at code 0),
   but the cascade replica sits 0.35 to 0.36 mV below its target at codes 0 to
   3. The string's voltages follow the constant-gm reference current, which
   falls with temperature, so the target at code 0 is 4.87 mV at -40 C
   against 7.59 mV at 105 C. A fixed error of 0.35 mV is -0.65 dB at code 0
   and -0.59 dB at code 3, so each of the lowest steps gains about 0.02 dB over
   the law's 0.33 dB. At ss and 105 C the same replica is within 0.01 mV of
   its target. Why the servo's error grows at -40 C was not traced.

Eye with low passives
   The model's pulse at the summer has a main cursor of 72.9 mV and 39.0 mV of
   post-cursors beyond h1, which the single DFE tap does not cancel (h2 alone
   is 8.4 mV). The CTLE's peaking at 6.25 GHz over DC falls to 4.01 dB. The
   run's CTLE deck, run again with one kind of passive moved at a time, gives
   7.34 dB with the ss corner's passives, 4.55 dB with resistors alone at 0.8,
   and 6.88 dB with capacitors alone at 0.9. Most of the loss comes from
   gm·Rdegen falling, as for the VGA floors, and the rest from the degeneration
   zero moving up. The timing margin is the right edge of the same eye. The
   section "CTLE peaking over the passive spread" traces the CTLE's current,
   which rose by only 32% when the reference's resistor fell by a third, to
   its tails.

Blocks bench stopped in the detector step (mended)
   With high passives, the ``pdet`` step's strobe deck stopped at the first
   rising strobe (8.03 ns), and at ff, 105 C and 0.735 V its deck of five
   constant levels stopped at 89 ps. Both stops are "Timestep too small" on
   ``xbias.vbn``, and each stopped the bench after the steps before it had
   printed. Copies of the two decks at a 4 ps step limit in place of 8 ps ran
   to their ends in 275 s and 244 s. This is the numerical stop of the design
   note "Strobe bench stopped at a strobe edge and cost 50 CPU minutes a code",
   which the ``pdet`` step did not retry. The clock, slicer and model steps
   did not run.

   Since commit 525dae5 the ``pdet`` step runs such a deck once more at half
   its step limit. Both crossings were run again with the ``blocks`` bench on
   that commit (``--out build/crossed/ff_rc`` and ``build/crossed/ff_hot_hv``
   in a clean worktree). Each printed that its deck stopped and ran again at
   4 ps (the strobe deck with high passives, the level deck at 105 C and
   0.735 V), and both benches ran to their ends. With high passives every row
   is met (gain range 20.69 dB, largest step 0.336 dB, eye 127.7 mV, timing
   margin 0.218 UI, AGC settling 1.552 µs). At 105 C and 0.735 V the gain
   range still misses with 19.08 dB, and the eye (58.6 mV), the timing margin
   (0.159 UI) and the AGC settling (1.776 µs) hold.

Fix
---

The detector decks are mended as above, and the CTLE as in the next section.
The other mends below were not tried.

- VGA floors: lower both floors by about 2 dB (larger floor resistors in the
  stages and their replicas), so that ``vc2`` stays above threshold at code 0
  with resistors 20% low at 105 C, and fit the string again with
  ``make agcfit``. This gives back part of the large-signal excess that the
  floors took.
- Servo error at -40 C: a larger replica input than 20 mV (with the string's
  current scaled to match), so that the same error is a smaller share of the
  lowest targets, or more gain in the cascade servo.

CTLE peaking over the passive spread
------------------------------------

The CTLE now sets its gain at DC by a ratio of resistors, so that the passive
spread moves only its gain at 6.25 GHz. Its tails stay saturated and follow
the reference, and Rdegen is 2.5 to 3.5 times 2/gm at the eight points run,
so the gain at DC stays close to 2·Rload/Rdegen. With passives low at ss the
statistical eye is now 69.9 mV on the ``blocks`` bench, against 32.2 mV before.

==================  ===================  =============================
Part                Before               Now
==================  ===================  =============================
Reference diode     4 fins               8 fins
Tails               216 fins             400 fins, 2.5 µA a fin
Input pair          200 fins             600 fins, 1.7 µA a fin
Loads               200 ohm              130 ohm below a shared 35 ohm
Degeneration        500 ohm, 280 fF      275 ohm, 500 fF
==================  ===================  =============================

Cause
~~~~~

The loss with low passives came from the tails, not from the reference. The
CTLE deck, run alone with vga2's common mode at 0.48 V, shows that at ss the
old tails stood at 0.140 V, and at 0.116 V with passives low, below
saturation. Their output conductance of 2.0 and 5.1 mS a side lay across
Rdegen/2 (300 and 200 ohm), so with passives low it took half of the
degeneration at DC. In the same runs the reference rose by 50% (19.9 to
29.8 µA), as it should, but the tails gave only 32% more current, and the
pair's gm rose by 13% (10.5 to 11.9 mS).

The wider pair lowers vgs, so the tails keep 0.18 to 0.22 V at every point,
and at 2.5 µA a fin their output conductance is 0.43 to 1.43 mS a side, the
highest with passives low. The current rises by 49% where the reference
rises by 54%, and gm·Rdegen falls by 15% where it fell by about a quarter.
The gain at DC is -2.46 to -2.97 dB at all eight points of the ``eye`` bench,
and the peaking with passives low is 7.23 dB against 9.29 dB at ss. The gain
at 6.25 GHz still follows gm·Rload, which falls with the resistors, and that
is the 2 dB that remains. The shared load resistor keeps the output common
mode of the 200 ohm loads while the differential loads hold the gain at
6.25 GHz near its old value, and the 500 fF capacitor keeps the zero near
1.2 GHz, where 280 fF with 500 ohm put it.

Attempts
~~~~~~~~

The first table gives the peaking at 6.25 GHz from the CTLE deck run alone
(schematic, ngspice on each corner's models, vga2's common mode at 0.48 V),
at ss, at ss with passives low, and the lowest and highest of the eight
points of the figures below. The drafts were uncommitted edits of
``circuits/ctle.sp`` on commit 9523965.

=====  ============================================================  =====  =====  ======  =======
Draft  Change                                                        ss     Low    Lowest  Highest
=====  ============================================================  =====  =====  ======  =======
A      none, the old CTLE                                            7.34   3.94   3.9     10.7
B      A with tails as ideal sources of 50 times the reference       10.43  8.21   8.2     11.6
C      A with the pair at 400 fins                                   9.88   6.36   6.4     11.8
D      pair 600 fins, tails 400 on an 8-fin reference, 450 ohm       10.38  7.35   7.3     11.3
E      D with a 16-fin triode NMOS for Rdegen, gate at vdd           11.53  10.23  7.3     11.5
F      D with a 48-fin triode NMOS, gate at the input common mode    12.13  9.67   9.0     13.8
G      D with 300 ohm and 560 fF                                     9.61   7.76   7.8     10.7
H      D with 300 ohm and 800 fF                                     10.03  8.58   8.6     11.2
I      D with 130 ohm loads below a shared 40 ohm, 300 ohm, 400 fF   9.39   6.87   6.9     10.4
J      I with a shared 35 ohm, 275 ohm and 500 fF, kept              9.27   7.21   7.2     10.3
=====  ============================================================  =====  =====  ======  =======

Four drafts also ran through the ``eye`` bench at tt and with passives low.
The main cursor h0 at tt comes from the model's pulse at the bench's code.

=====  ==========  ===========  ================
Draft  Eye at tt   h0 at tt     Eye, low
       mV          mV           passives, mV
=====  ==========  ===========  ================
A      113.2       117.7        32.8
D      143.0       141.9        74.5
G      175.0       196.2        121.5
H      151.7       221.2        136.3
I      114.0       116.8        57.3
J      124.3       128.8        69.1
=====  ==========  ===========  ================

Ideal tails show the most that holding the current can give. The triode
degeneration holds gm·R against the resistors but moves the spread to process
and supply, lowest at ff. Drafts D, G and H raise h0 at tt by 20 to 88%,
which would cut the level DAC's margin over h0, and D leaves h1 at 0.8 mV at
tt. The kept draft holds the gain at 6.25 GHz near its old value instead.

A lighter variant with the pair at 400 fins, 432-fin tails, 140 ohm loads,
300 ohm and 560 fF ran through the ``eye`` bench on a copy of commit 6f722c6.
It gave 69.9 mV with passives low, 129.5 mV at ff with high passives and
127.7 mV at tt, with vga2's bandwidth at 30.5, 18.1 and 26.1 GHz. Its
current at tt is 2.13 mA, over the plan's 2.0 mA, so it was not taken, and no
other bench ran it.

Figures
~~~~~~~

The kept CTLE on commit d8e5c3a through the ``eye`` bench, schematic blocks
with the statistical eye from the model:

==================  =======  =======  ======  =======  ==========  ======  ==========
Point               Peaking  DC gain  CTLE    CTLE     vga2 band-  Eye     Timing
                    dB       dB       mA      out, V   width, GHz  mV      margin, UI
==================  =======  =======  ======  =======  ==========  ======  ==========
tt                  9.29     -2.66    2.00    0.500    15.7        124.3   0.231
ss                  9.29     -2.84    1.97    0.429    15.8        106.7   0.216
ff                  8.54     -2.57    2.11    0.566    17.5        126.2   0.239
ss cold             9.77     -2.85    1.21    0.520    14.5        114.0   0.209
ff hot              7.87     -2.87    3.09    0.418    20.4        91.3    0.222
ff hot, 0.735 V     8.06     -2.53    3.48    0.456    17.9        100.0   0.219
ss, low passives    7.23     -2.97    2.92    0.432    21.4        69.1    0.214
ff, high passives   10.33    -2.46    1.29    0.581    11.4        129.5   0.195
==================  =======  =======  ======  =======  ==========  ======  ==========

The old CTLE through the same bench on a copy of commit 9523965 gave 113.2,
104.1 and 104.2 mV at tt, ss and ff (peaking 8.53, 7.48 and 8.21 dB, h0
117.7, 110.7 and 111.7 mV), 143.9 mV at ff with high passives and 32.8 mV
with passives low. Its vga2 bandwidth was 108.4, 86.5, 121.6 and 101.1 GHz at
tt, ss, ff and ff with high passives, because the old pair loaded vga2 with a
third of the new pair's capacitance. The new figures stay above the plan's
10 GHz a stage, and the eye takes the slower vga2 in, since the ``eye`` and
``blocks`` benches measure vga2 with the CTLE as its load.

The ``blocks`` and ``lane`` benches on commit 6625009, whose circuits are
those of d8e5c3a:

=========================  ==========  ==========  ========
Run                        Stat eye    Timing      AGC
                           mV          margin, UI  settling
=========================  ==========  ==========  ========
blocks, tt                 121.7       0.230       1.648 µs
blocks, ss                 104.3       0.215       1.552 µs
blocks, ff                 123.1       0.238       1.776 µs
blocks, ss, low passives   69.9        0.218       1.744 µs
blocks, ff hot, 0.735 V    98.4        0.218       1.776 µs
lane, tt                   121.7       0.230
=========================  ==========  ==========  ========

Every row of the ``blocks`` bench is met at tt, and at ss and ff every row
but the capture rows, which only tt measures. Against the clean-clone CI run
of commit 54aafa2 the statistical eye moved from 111.6, 105.9 and 100.5 mV to
121.7, 104.3 and 123.1 mV, and the timing margin from 0.233, 0.229 and
0.225 UI to 0.230, 0.215 and 0.238 UI. With passives low the VGA rows
still miss as before (gain range 19.21 dB, step 0.359 dB), and at ff, 105 C
and 0.735 V the gain range (19.07 dB). The ``lane`` bench at tt meets every
row but ``agc_regulates_630``, as before: 0.572 pJ/bit, 254 and 127 bits
without error, the model's eye within 5.3%, and the level DAC's margins over
h0 at 2.12 and 1.86.

The planted fault ``ctle_degeneration_cap``, now 500 fF written as 50 fF, still
fails ``stat_eye_ctle`` in the ``eye`` bench: at ss the peaking fell to
1.32 dB and the eye to -3.1 mV, and with the patch of commit d349e9a at tt to
0.84 dB and -5.5 mV.

Runs
~~~~

Each ``signoff sim`` ran in its own output folder, at most two benches at
once, on a machine shared with other runs::

   signoff sim signoff/lane.toml eye --corner tt --out build/eye/tt
   signoff sim signoff/lane.toml eye --corner ss --out build/eye/ss
   signoff sim signoff/lane.toml eye --corner ff --out build/eye/ff
   signoff sim signoff/lane.toml eye --corner ss --at temp=-40 --at rscale=1.2 --at cscale=1.1 --out build/eye/ss_cold
   signoff sim signoff/lane.toml eye --corner ff --at temp=105 --at vdd=0.665 --at rscale=0.8 --at cscale=0.9 --out build/eye/ff_hot
   signoff sim signoff/lane.toml eye --corner ff --at temp=105 --at vdd=0.735 --at rscale=0.8 --at cscale=0.9 --out build/eye/ff_hot_hv
   signoff sim signoff/lane.toml eye --corner ss --at temp=105 --at vdd=0.665 --at rscale=0.8 --at cscale=0.9 --out build/eye/ss_rc
   signoff sim signoff/lane.toml eye --corner ff --at temp=-40 --at vdd=0.735 --at rscale=1.2 --at cscale=1.1 --out build/eye/ff_rc
   make crossed JOBS=2 CROSSINGS=ss_passives,ff_hot_hv BENCHES=blocks RESULTS=build/crossed_test.txt
   signoff sim signoff/lane.toml lane --corner tt --out build/locked/lane_tt
   signoff sim signoff/lane.toml blocks --corner ss --out build/locked/blocks_ss
   signoff sim signoff/lane.toml blocks --corner ff --out build/locked/blocks_ff
   signoff sim signoff/lane.toml blocks --corner tt --out build/locked/blocks_tt

The eight ``eye`` runs are on commit d8e5c3a, the ``make crossed`` run on
6625009, and the ``lane`` and ``blocks`` runs at tt, ss and ff on 6625009.
Later commits change only comments in the CTLE, and the ``eye`` bench at ss
on commit d349e9a gave the same 106.7 mV.
The fault ran as ``signoff sim signoff/lane.toml eye --corner ss`` in a copy of
commit d8e5c3a with the fault's patch applied. The old CTLE's eyes come from
the same ``eye`` commands at tt, ss, ff and ff with high passives in a copy of
commit 9523965, and with passives low in a worktree at 9523965.

Not run
-------

The ``lane`` bench, whose transient is not required at the crossings, was run
at none of them in these runs. ``make crossed`` on commit 1683300 later ran it
at ss with 105 C, 0.665 V and passives low, the crossing with the smallest
statistical eye, and both launches carried their bits without error
(``doc/results/crossed.txt``). The ``offset`` bench was not run at the two passive crossings
or at ff, 105 C and 0.735 V. The strobe check of the detector, the AGC settling
on transistors, and the wire-load study were not combined with any crossing.
Supplies other than those in the table were not run.

Gain law at every crossing
--------------------------

The law now holds at every crossing of the ``law`` bench and keeps both ends
inside the loop's margins: code 0 at or below -10.8 dB and code 63 at or above
+9.2 dB small-signal. The string is fitted at tt to -11.35 dB at code 0 over
20.9 dB, and both servos stay off their rails at code 0 and code 63 everywhere.

Floors that follow the law
   The floors (each stage with its triode device off) moved by 5.3 dB over the
   crossings, from -7.9 dB at ss, 105 C and 0.735 V to -13.2 dB, so they held
   code 0 above its target where they sat highest. Most of that came from the
   tails. Each tail's output conductance adds to the floor resistor's, and at
   0.18 V of drain it spread from 0.5 to 3.1 mS against the floor's 1.6 mS,
   highest where the bias current rises (105 C, resistors 20% low) and the
   sources fall. The injection devices add the rest, because at 0.665 V they
   have only 0.165 V across them and shunt the loads. The input pairs are now
   twice as wide (720 and 600 fins), which lifts the sources by about 35 mV,
   and each tail is two devices in series at twice the width, for the same
   current at a lower output conductance. The floors then spread from -12.4 to
   -17.0 dB. The floor resistors (1.4 and 1.18 kohm) put each stage's floor
   0.38 dB (vga1, ss at 105 C and 0.735 V) and 0.41 dB (vga2, ss with
   resistors 20% low) below its share of code 0 where it sits highest.

Narrower triode devices
   The triode devices are cut to 144 and 120 fins (4 fins in each replica), so
   that they work nearer threshold at the low codes. The top of the range is
   hardest at ss with resistors 20% low, where ``vc1`` and ``vc2`` reach 0.56
   and 0.59 V at code 63. At 108 and 90 fins they ran to the servo's rail
   there and code 63 gave 9.3 dB.

Steps at -40 C and 0.665 V
   The servos' error is about 0.2 mV more negative at -40 C and 0.665 V than at
   tt, which widens the lowest steps by up to 0.02 dB, and less so as the
   targets grow. ``make agcfit`` now takes a taper (``--taper-db``,
   ``--taper-codes``): step k is shorter than the rest by 0.02 dB ×
   exp(-k/26), and the steps still add up to the range. At 105 C and 0.735 V
   the lowest steps are then 0.30 dB.

Two other mends were tried and dropped. A 40 mV replica input (20 mV either
side of vcm, the string's resistors doubled) halved the servos' error at the
low codes, but the targets of the top codes, up to 120 mV, pushed the servos'
input pairs out of their range, and code 63 fell to 7.9 dB at tt. Stacked
mirror and output devices in both servos cut the spread of code 0 over the tt
crossings from 0.61 to 0.41 dB, but were not needed once the string was
tapered.

Every crossing was run on commit 7257a2e, one crossing a run, four side by side, for
example ``signoff sim signoff/lane.toml law --corner ff --at temp=105 --at vdd=0.735
--at rscale=0.8 --out build/law/ff_t105_v0.735`` (each process corner's own rscale,
temperature or supply given so that a run holds one crossing). All figures are in dB,
on the schematic, and every crossing is monotonic.

=====================  =====  ==============  ======  ======  ======
Crossing               Range  Largest step    Line    Code 0  Code 63
=====================  =====  ==============  ======  ======  ======
ff_r0.8                20.75  0.334 (47-48 )  0.106   -11.37  9.39
ff_r1.2                20.71  0.334 (54-55 )  0.110   -11.40  9.31
ff_t-40_v0.665         21.45  0.344 (10-11 )  0.032   -11.69  9.76
ff_t-40_v0.735         20.75  0.334 (47-48 )  0.106   -11.37  9.39
ff_t105_v0.665         20.97  0.340 (32-33 )  0.109   -11.28  9.69
ff_t105_v0.735         20.25  0.333 (49-50 )  0.229   -10.91  9.34
ss_r0.8                20.60  0.338 (42-43 )  0.148   -10.95  9.64
ss_r1.2                21.14  0.345 (32-33 )  0.100   -11.39  9.75
ss_t-40_v0.665         21.33  0.344 (62-63 )  0.042   -11.54  9.80
ss_t-40_v0.735         20.84  0.336 (54-55 )  0.116   -11.38  9.47
ss_t105_v0.665         21.14  0.345 (32-33 )  0.100   -11.39  9.75
ss_t105_v0.735         20.45  0.335 (56-57 )  0.209   -11.06  9.39
tt_r0.8                20.89  0.337 (46-47 )  0.122   -11.30  9.59
tt_r1.2                20.87  0.340 (62-63 )  0.119   -11.35  9.52
tt_t-40_v0.665         21.40  0.342 (62-63 )  0.017   -11.62  9.78
tt_t-40_v0.735         20.81  0.335 (49-50 )  0.111   -11.38  9.43
tt_t105_v0.665         21.07  0.343 (32-33 )  0.105   -11.35  9.72
tt_t105_v0.735         20.38  0.334 (54-55 )  0.215   -11.01  9.37
=====================  =====  ==============  ======  ======  ======

Large-signal gain
   The large-signal gain is still well above the law at the lowest codes. The
   ``vga_large`` step's figures at the corners are given with the attempts
   below. The floors must now sit below code 0 at every crossing, so at tt and
   ff the triode devices carry 1.3 to 2 dB of each stage's gain at code 0, below
   threshold, and code 0 sits 1.25 dB lower than before. Held off
   altogether (``vc1`` at 0 V, a test deck only), vga1's triode device still
   leaves 1.2 dB at tt and 0.9 dB at ff at 560 mVppd, from the tails, whose
   drains fall to about 0.1 V on the low side of that swing. With ``vc2`` set
   for the gains of codes 0 to 7 the cascade then gives +1.2 to +1.75 dB at tt
   and +0.9 to +2.1 dB at ff. So neither the floor's share nor the triode
   devices' size can bring the excess within 1 dB with these stages. That needs
   tails that stay saturated over the swing and a gain element that is linear
   at the lowest codes, for example floor resistors switched by the code's
   upper bits.

Attempts at the large-signal row, with the ``vga_large`` step's figures taken from test
decks built from ``vga_chain.sp`` and ``vga_compression.sp`` (same sine and measure) at the
code the law gives for each level. The law of attempts 1 and 2 holds the ranges and steps
above (attempt 1 on ten codes a crossing only). Attempt 1's excess was measured with a trial
DAC of 40 mV replica input, whose law lay within 0.1 dB of attempt 1's at those codes.

==========  ======  =============  =============  =============  =============
Attempt     Corner  560, code 0    560, code 7    280, code 25   88, code 56
==========  ======  =============  =============  =============  =============
1           tt      +6.54          +6.83          +2.42          +0.07
1           ss      +3.78          +3.44          +0.91          -0.22
1           ff      +10.32         +10.25         +4.49          +0.37
2 (final)   tt      +5.53          +5.85          +1.75          -0.07
2 (final)   ss      +3.25          +2.85          +0.59          -0.27
2 (final)   ff      +8.63          +8.98          +3.24          +0.10
3           tt      +1.75          +1.62          not run        not run
3           ff      +2.06          +1.94          not run        not run
4           tt      +0.73          +0.49          +0.22          +0.24
4           ss      +0.39          +0.33          -0.22          -0.25
4           ff      +0.85          +0.60          +0.58          +0.57
==========  ======  =============  =============  =============  =============

Attempt 1 (commit 17f3bfd) keeps the 216 and 180 fin triode devices with floors of 1.45
and 1.23 kohm and a straight string to -11.2 dB. Its code 0 missed -10.8 dB at ff, 105 C
and 0.735 V (-10.75 dB), and its lowest steps at -40 C and 0.665 V reached 0.36 dB.
Attempt 2 is the present circuit. Attempt 3 holds vga1's triode device off (``vc1`` at
0 V) and sets ``vc2`` by hand, a test deck only. A vga1 device of 108 fins on attempt 2
gave about 0.4 dB less, but left code 63 at ss with resistors 20% low at 9.5 dB with
the servos near their rail. Attempt 2's excess figures come from its string before the
last taper, whose law lies within 0.02 dB of the final one. The ``blocks`` bench was not
run on the final commit, so its ``vga_large`` figures are not yet measured there.

Attempt 4 splits the two stages' roles. vga1 has no triode device. Its degeneration is a
2.1 kohm floor and seven legs, each two resistors with an NMOS switch at their middle, and
a thermometer of the code's three upper bits, decoded inside vga1, switches in one more leg
for each group of eight codes, 2.67 dB a group. A large signal therefore meets only
resistors and fully-on switches in vga1. vga2 makes every step inside a group and takes up
vga1's spread over the corners, so its servo targets the cascade's tap as before. vga1's
pair grows from 720 to 1440 fins, so that its sources sit at 0.25 V and fall to 0.12 V at
the low peak of 560 mVppd, where they fell to 0.10 V. vga2's pair shrinks from 600 to 300
fins, so that its sources sit 30 mV lower and its 90-fin triode device has more overdrive,
over a 720 ohm floor. The tails, loads and common-mode loops are unchanged. The DAC's vga1
replica carries the same legs and decoder at 1/36, and the vc1 servo and its switch tree
are gone.

The attempt 4 rows come from test decks that hold the chain of ``vga_chain.sp`` (pads,
bias generator, CTLE and detector as loads) and the sine and measure of
``vga_compression.sp``, with the committed ``vga1.sp`` and ``vga2.sp`` of commit ad7d534
and without the DAC. The code's upper bits drive vga1 as CMOS levels through 1 kohm, and a
voltage source holds ``vc2``, set by bisection until the small-signal gain at 100 MHz
equals the law of the DAC of commit 14ae28f at that code and corner. Four more levels at
the first code of a group, where vga2 sits lowest (400 mVppd at code 16, 217 at 32, 160 at
40) and 67 mVppd at code 63, give at most +0.33, -0.17 and +0.67 dB at tt, ss and ff.

==============================  =========  =========  =========
Part of the excess, 560 mVppd   tt         ss         ff
==============================  =========  =========  =========
vga1, code 0 and code 7         +0.83      +0.87      +0.67
vga2, code 0                    -0.10      -0.48      +0.18
vga2, code 7                    -0.34      -0.54      -0.07
``vc2`` at codes 0 to 63, V     0.40-0.43  0.42-0.51  0.40-0.44
==============================  =========  =========  =========

vga1's part comes from its tails, which still see 0.12 V at the low peak. In the same decks
with one leg for each group in place of the thermometer, a 2880-fin pair brought it to
+0.07 dB at tt, but vga1's bandwidth in group 7 fell to 6.1 GHz. At 1440 fins it is
11.1 GHz in group 7, and 42 GHz at code 32, where the ``blocks`` bench measures it and the
source capacitance still peaks the response. vga2's part is largest at ff, where ``vc2`` stays
near threshold. The currents are unchanged (2.44 and 1.99 mA at tt).

With the DAC and the string refitted by ``make agcfit``, ``signoff sim signoff/lane.toml
law --corner tt`` on commit ad7d534 misses at the temperature and supply crossings. The
steps at the first code of a group reach 0.408 dB at 105 C and 0.665 V (0.375 and
0.363 dB at two other group boundaries), and code 28 at -40 C and 0.735 V finds no
operating point, so that crossing gives no law and the five rows of these crossings are
not measured. The passive crossings at tt meet every row (range 20.84 and 20.98 dB,
largest step 0.345 dB). An uncommitted first draft, whose servo had only its mirror and
output devices stacked in pairs, gave steps of 0.429, 0.367 and 0.363 dB at 105 C and
0.665 V, -40 C and 0.735 V, and 105 C and 0.735 V, and met the other rows.

At ss (``--corner ss``, same commit) the steps are worse. The largest is 0.665 dB at code
55 to 56 with resistors 20% low, and 0.404 dB at 105 C and 0.665 V with resistors 20% high,
which are the ss corner's own conditions, so the ``agc_step`` row of the ``blocks`` bench
at ss, which was not run, measures the same law. Code 52 at -40 C and 0.665 V finds no
operating point.

At ff (``--corner ff``) every crossing finds its operating point and meets range,
straight line and both ends, but the step reaches 0.414 dB at 105 C and 0.665 V and with
resistors 20% high, and 0.356 dB at code 55 to 56 at the ff corner's own conditions.

The step misses have two causes, found with the test decks by splitting each code's error
between the replicas and the servo.

- ``vc2`` now falls back by 35 to 55 mV at every group boundary, and the servo's error
  moves with ``vc2`` because its loop gain is only about 200 with single devices and 550
  with the mirror and output stacked in pairs. Against the replica's targets of 6 to 8 mV
  at the low codes, that made jumps of 0.20 and 0.08 dB at tt and 0.37 and 0.19 dB at
  105 C and 0.665 V at each boundary. The fit at tt takes out the jump at tt but not its
  growth. A test-only servo with a gain of 3000 left 0.02 dB. The committed servo, with
  every device stacked (inputs and mirror in threes, output and sink in fours), cut the
  growth to about 0.04 dB.
- The vga2 replica's input is the vga1 replica's output, up to 48 mV in group 7. There the
  replica's own triode device, near threshold at tt, expands, so the chain sits 0.06 dB
  further below its target at code 56 than at code 55 at tt, and not at 105 C. The fit
  takes that into the string, and the step 55 to 56 grows by that amount where the
  expansion is absent.

The ``blocks`` bench at tt (``signoff sim signoff/lane.toml blocks --corner tt`` on commit
ad7d534, schematic, the statistical eye from the model with no bits simulated) meets every
row. Its ``vga_large`` step gives the following on the DAC and the fitted string.

==========================  ==================
Figure at tt                Value
==========================  ==================
Excess, 560 mVppd, code 0   +0.75 dB
Excess, 560 mVppd, code 7   +0.51 dB
Excess, 280 mVppd, code 26  +0.17 dB
Excess, 88 mVppd, code 56   +0.22 dB
Gain range, largest step    20.90 dB, 0.338 dB
vga1, vga2 bandwidth        42.3, 13.3 GHz
vga1, vga2 current          2.44, 1.99 mA
DAC current                 187 µA
Statistical eye             106.9 mV
AGC settling                1.648 µs
Wiper glitch, 31 to 32      10.3 mV
==========================  ==================

The wiper glitch was 0.07 mV. vga1's gain now steps by 2.67 dB at once at every group
boundary while the ``vc2`` servo takes some nanoseconds to follow, so a code step across a
boundary passes a gain transient to the data. Its size in dB was not measured.

Because the law misses ``agc_step`` at every corner and loses two crossings to their
operating points, attempt 4's circuits are taken back out (commit 95ab74f), and the
circuits are those of attempt 2. The excess itself reaches the row. A next try needs a
``vc2`` servo whose error does not move with ``vc2`` (a loop gain of about 3000 at 0.665
V), or sixteen groups of 1.33 dB from the four upper bits to halve the fall-back, a vga2
replica that sees no more than the stage's own small signal, and a check of the gain
transient at a group boundary.
