VGA gain that rises over nanoseconds at tt
==========================================

At tt the cascade's gain rose over several nanoseconds once a signal reached the pads. In the
``model_large`` step of the two-core CI run of commit 8b1d2aa (schematic), the rms of vga2's
output over the pads' rms, in 2 ns windows from 2 ns on, ran from 2.25 to 3.17 at 88 mVppd
(code 56), and the mean-power excess at that level was 1.56 dB at tt against -0.11 dB at ss.
In the lane at tt the even summer's mean level ran 111.6, 136.6, 141.0 and 141.2 mV over
successive 32-bit windows at 100 mVppd, so the transistor detector saw more than the model that
training ran on, and ``agc_flip`` was unmet at tt (``agc_flip_codes`` = 2).

Trace
-----

The ``model_large_p88`` deck of that run (tt, code 56, a large and a small launch) was run again
with plain ngspice 45 on one thread, saving every bias node of both VGAs and the agc_dac's
replica and servo nodes. Means and rms are over 2 ns windows.

======================================  =====  =====  =====  =====  =====  =====  =====
Window start, ns                        0      2      4      6      8      10     12
======================================  =====  =====  =====  =====  =====  =====  =====
vga2 over pads, rms, large launch       2.278  2.296  2.230  2.285  2.282  2.948  3.248
vga2 over vga1, rms, large launch       1.461  1.472  1.462  1.479  1.500  1.894  2.074
``vc2``, mV, large launch               475.4  475.4  475.4  475.5  478.8  499.6  514.8
``vc1``, mV, large launch               487.0  487.0  487.0  487.0  487.0  487.7  488.3
``r2cmgate`` rms about its mean, mV     0.00   0.03   0.23   2.08   19.3   67.0   77.9
======================================  =====  =====  =====  =====  =====  =====  =====

The rise is in vga2 and follows ``vc2``, while vga1 over the pads stays between 1.52 and 1.57.
Over the windows from 2 ns on, the 2 ns means of the VGAs' own common-mode nodes (``cmgate``,
``cmsrc``, ``cmout``, ``cmin``), the tails' drain nodes, the sources' common mode, the pads' and
outputs' common mode and the ``ibias`` lines stayed within 0.34 mV. The node that moved first was
the gate node of the vga2 replica's common-mode loop in the agc_dac (``r2cmgate``), which
rang at 5.5 GHz and grew about threefold each nanosecond to 78 mV rms. The vga1 replica's loop
(``r1cmgate``) rang at the same frequency, to 18 mV rms. The ringing rectifies in the replica, so
its output no longer matches its target and the servo drives ``vc2`` up by 40 mV. The small
launch rang too, only later, because the signal merely seeds the ringing. Its ``r2cmgate`` reached
48 mV rms in the last nanosecond and ``vc2`` had started to rise.

Cut
---

With the four VGAs of the same deck on ideal sources at the quiet ``vc1`` and ``vc2`` (486.96 and
475.40 mV), and the agc_dac left on its own outputs, the gain stayed flat. vga2 over the pads
gave 2.21 to 2.30 in every window of the large launch, while the agc_dac's replica still rang
to 79 mV rms and its unloaded ``vc2`` rose to 515 mV. The ringing therefore starts without
the VGAs on ``vc1`` and ``vc2``, and the VGAs' gain follows it only through those two lines.

Cause
-----

Each replica copies its stage at 1/36 or 1/30 with its own common-mode loop, at half the loop
current and with sense resistors 36 and 30 times the stages' (720 and 600 kohm). The gate node
of the loop drives 10 injection fins in the replica against 360 and 300 in the stages, so the
slow pole that the stages' loops have on that node is missing in the copy, and the loop rang
wherever its gain was high enough.

A current kick of 2 µA for 10 ps into both replicas' gate nodes of a bare agc_dac (codes 0, 56
and 63) showed which corners ring. The table gives the largest deviation of ``r2cmgate`` from 0.2
to 1.2 ns after the kick and from 5.5 to 6.5 ns after it, at code 56, in mV. The other
codes gave nearly the same.

=====================================  ============  ============  ============
Case                                   No capacitor  3 fF          10 fF
=====================================  ============  ============  ============
tt                                     115 to 125    6.0 to 0.013  2.2 to 0.003
tt, wire loads doubled                 83 to 90      7.3 to 0.007  2.5 to 0.001
ss                                     23 to 0       3.0 to 0      2.3 to 0
ff                                     37 to 0       2.7 to 0      2.2 to 0
ss, -40 C                              106 to 108    5.1 to 0.008  2.6 to 0.002
ss, 105 C, passives low                8.2 to 0      2.1 to 0      2.2 to 0
ff, 105 C, 0.665 V                     16 to 0       3.0 to 0      1.6 to 0
ff, 105 C, 0.735 V                     57 to 24      5.9 to 0.002  1.6 to 0
ff, -40 C, passives high               2.4 to 0      4.1 to 0      2.2 to 0.010
=====================================  ============  ============  ============

The loop rings without the capacitor at tt, at tt with doubled wire loads and at ss with -40 C,
and at ff with 105 C and 0.735 V it decays only slowly. The locked ss and ff corners are damped,
which agrees with the flat gain seen at ss.

Fix
---

A 10 fF capacitor from ``vdd`` to each replica's gate node (``Cr1comp``, ``Cr2comp``) makes that
node the loop's dominant pole. It is about three times the least value that damped every case
above. The capacitor carries no DC current, so the operating point and the law are unchanged.
The string's fit (``make agcfit``) accepted the committed string on its first pass, with
0.0099 dB of error from the line. The ``model_large_p88`` deck with the capacitors, run to
30 ns, kept vga2 over the pads at 2.21 to 2.30 in every window and ``vc2`` within 0.1 mV of
475.4 mV.

Runs
----

All runs are on the schematic. The scratch decks were built from the CI run's deck of commit
8b1d2aa and run with ``ngspice -b`` on one thread. The bench runs are on commit ad8c76a, each with its own ``--out`` folder:

* ``signoff sim signoff/lane.toml law --corner tt -j 1`` (and ``ss``, ``ff``), which runs
  every crossing of the corner. Every law row is met at every crossing. The smallest margins
  are a range of 20.25 dB (ff, 105 C, 0.735 V), a largest step of 0.3447 dB (ss, 105 C,
  0.665 V), a gain at code 0 of -10.91 dB (ff, 105 C, 0.735 V) and a gain at code 63 of
  9.31 dB (ff, rscale 1.2).
* ``signoff sim signoff/lane.toml blocks --corner tt -j 1``. Every row is met. The figures
  that moved against the CI run of 8b1d2aa are in the table below. The ``model_large``
  figures come from the schematic, the rest from the model that the ``model`` step builds.

==============================================  ===========  ===========
Figure at tt                                    8b1d2aa      ad8c76a
==============================================  ===========  ===========
``model_large_excess_db_p88`` (code 56)         1.562        -0.027
``model_large_excess_db_p280`` (code 26)        1.666        0.607
``model_large_excess_db_p560`` (code 8)         3.878        2.989
``expansion_vga_residual_mv``                   5.33         0.29
``model_balance_code_100``                      48.7         53.3
``stat_eye_height_mv``                          86.6         106.6
``timing_margin_ui``                            0.208        0.219
``agc_settle_us``                               1.616        1.776
==============================================  ===========  ===========

The model now balances four codes higher at 100 mVppd, because the excess that it used to add
as gain is gone. ``agc_settle`` is computed on the model with the new large-signal table, and
at 1.776 µs it stays below its limit.

* ``signoff sim signoff/lane.toml blocks --corner ss -j 1`` (and ``ff``). Every row that these
  corners measure is met, and the capture rows give no value away from tt, as before. Every
  figure named above lies within 0.001 of the CI run of 8b1d2aa at ss and ff, as the kick
  table leads you to expect. At ff ``agc_settle`` is 1.872 µs, as before.

The ``vga_large`` step runs 2 ns decks, far too short for the ringing to grow, and it gave the
same excess as before (+5.79, +1.75 and -0.07 dB at 560, 280 and 88 mVppd at tt). The
large-signal excess of the design note "VGA gain expands with the signal" therefore has another
cause.

What is left
------------

Lane
----

The lane bench at tt on commit ad8c76a (``signoff sim signoff/lane.toml lane --corner tt``,
schematic, 254 and 127 bits) trained AGC code 54 at 100 mVppd, five codes above the 49 of the
CI run of 8b1d2aa, and the detector's majority flipped within one code of it
(``agc_flip_codes`` = 1). Both launches carried their bits without error. With the model's
expansion also fitted at code 0 (merge commit 9091196), the same bench gave a model error of
0.13% at 100 mVppd and 1.43% at 630 mVppd (19.58% on ad8c76a alone), and the lane with every wire load doubled
(``tclsh scripts/wireload.tcl --benches lane --corners tt``) flipped within one code as well.
The two-core CI run of f6068d5 gave one code at tt, ss and ff.
