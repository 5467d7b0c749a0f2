Error level step and the model's path at the top launch
=======================================================

The error slicer's level step and the lane model's large-signal path were both reworked for the
design review's finding L7. This note covers what did not work on the way, and what is left.
Every figure is from transistor runs at tt unless it says model, and the commits are on the
branch ``model``.

Threshold step on the even summer
---------------------------------

The ``slicer`` step now drives each error slicer from an even summer with its data slicer on
the same nodes, each level code with its own clock buffer, divider and flops as in the lane,
and reads the threshold as the summer's differential output at the rising ``ck0`` midpoint.
The summer cannot reach code 31's threshold at every corner, so the step measures codes 0 and
16 and draws the rest through the DAC's own levels. At tt it gives a level step of 8.95 mV and
a level gain of 1.28, where the resistor-driven step gave 7.00 mV and 1.00, and the wire-load
note's trace predicted about 7.7 mV.

That gain does not agree with the lane of the commit before the change (9523965, 100 mVppd,
level code 16). There the error slicer's decisions split the ones between 121.9 and 124.0 mV
at ``ck0``, 1.10 times the DAC's 112 mV, while the step puts code 16 at 143 mV. These changes
of the step were tried, each on the same corner and summer figures:

==========================================  ===========================  ==========
Change                                      Code 16 threshold, mV        Level gain
==========================================  ===========================  ==========
Flat staircase, one clock buffer for both   142.2                        1.27
Tap code 5 on the summer (not narrowed)     below 147 (CM 7.6 mV lower)  below 1.31
No data slicer on the summer                below 136.8                  below 1.22
1010 data, ones stepping each period        138.2                        1.23
Own clock buffer per code (kept)            143.2                        1.28
Cosine data, threshold on an unloaded twin  above 135 (peak on ``ck0``)  above 1.20
summer's peak                               131.6 (peak 8.5 ps late)     1.17
==========================================  ===========================  ==========

The data slicer's kickback is what lifts the threshold. Without it the summer's output falls
by 1% in the 6 ps after the clock's midpoint, and with it by 15%, as in the lane. One clock
buffer for both codes gave a ``ck0`` edge of 15.7 ps from 20 to 80% against the lane's 9.5 ps,
and a buffer of its own gives 9.1 ps, but the threshold did not move. The lane's ones rise
steeply into the clock's midpoint (the highest one of that run from 64.5 mV at 30 ps before it
to 128.5 mV at it), while the step holds its level flat. Which part of the lane's waveform sets
its lower threshold was not found.

On the lane run of commit af9d482, with the step's flat single-buffer figures (8.88 mV a code),
the lane's threshold came out within about 4% of the step's. At 100 mVppd and code 12 the
decisions split between 107.5 and 112.2 mV against the step's 106.6 mV, and at 630 mVppd and
code 16 between 135.8 and 138.8 mV against 142.1 mV. The two lanes disagree with each other by
more than the step does with the second, so the step was kept.

Path fit as a gain and short cursors
------------------------------------

The first model of the top launch took the model's own cursors times a gain, changed the main
cursor and its ten neighbours freely, and passed the sum through the summer's limit, fitted to
the even summer's samples of a PRBS7 chain at 579 mVppd and code 4. It left 12.4 mV rms of a
140 mV main cursor, no better than a free linear fit (12.3 mV). Fits of each stage's waveform
on the one before it found the nonlinear stage:

==========================  =============  ==============
Stage                       Linear fit     Output, rms
                            residual, mV   mV
==========================  =============  ==============
Pads to vga2                5.74           60.1
vga2 to the CTLE            0.15           63.8
CTLE to the summer          2.70           128.2
==========================  =============  ==============

A static curve behind a linear vga2 (a Wiener model) left 1.6 mV at vga2. The pads' level and
its cube and fifth power, each through its own 600 ps kernel, left 0.24 mV, so the VGAs expand
on the pads' swing with a memory of their own. The model now carries that form (design note
"Model's large-signal gain from a sine" has the earlier steps). On the same chain the model's
summer samples miss by 5.3 mV rms with the expansion and by 27.8 mV with its cursors alone.
That check was one run by hand at tt of the ``model_large`` deck with the summers in it, on the
working tree before commit af9d482, against a model built from the block figures of the same
run.

The chain's summers were first placed in the ``model_large`` deck itself, so that each level's
summer samples could check the model in every run. That took 86 CPU seconds a level against
42 s without them, three levels a corner, so the step now fits at vga2, which the deck already
had, and the check is the lane's own eye.

Sampling phase at the top launch
--------------------------------

The lane bench places ``ck0`` on the peak of a transistor lone bit at the trained code and
launch. At 630 mVppd that peak lies 1825 ps after the bit's launch, while the model samples
code 0 at its small-signal peak, 1818.75 ps. Sampled 6 ps later the pulse's first pre-cursor
grows and its first post-cursor shrinks, and the lane's even samples at ``ck0`` (fitted on the
bits) give a main cursor of 125.4 mV, a pre-cursor of 11.7 mV and a post-cursor of about 8 mV
without the tap, where the model gives 144.4, 4.2 and 20.8 mV. The logic therefore trains a tap
of 11 codes (21.1 mV).

Taking the model's own lone bit through the expansion and the limit to place its sampling
instant did not work. The limit flattens the lone bit's top, and its peak lay 14.75 ps after
the small-signal peak, or 1.75 ps with the pads' level clipped at 0.2 V, the edge of the fitted
range. That change was not committed.

Model's eye low at tt after the VGA change
------------------------------------------

On the merged design (CI run of commit 0878bb1, schematic, 254 bits at 100 mVppd and 127 bits
at 630 mVppd) the model's eye at tt was 162.5 mV against the transistors' 192.5 mV at
100 mVppd, and 185.1 mV against 236.1 mV at 630 mVppd, errors of 15.6 and 21.6%. At ss the
same run gave 1.9 and 1.1%.

The even and odd summer samples of that run's PRBS7 waves were taken at the rising ``ck0`` and
``ck180`` crossings and fitted on the symbols by least squares. The model's own samples at the
trained codes were fitted the same way. At 100 mVppd:

======  =====================  ==============================  ==================
Corner  Source                 h-1, h0, h1 in mV               Residual, mV rms
======  =====================  ==============================  ==================
tt      transistors, even      8.2, 137.0, 4.2 (tap in)        10.4
tt      model, linear          8.1, 103.4, 9.5                 2.2
ss      transistors, even      11.0, 109.3, -7.4 (tap in)      1.9
ss      model, linear          10.5, 115.6, 15.1               2.3
======  =====================  ==============================  ==================

The pre-cursor and the sampling phase agree at both corners, and the summer's limit hardly
acts at 100 mVppd. At tt the transistors' main cursor is 1.32 times the model's, while their
lone bit gives 88.7 mV. Taken 32 bits at a time, the even summer's mean level at tt runs
111.6, 136.6, 141.0 and 141.2 mV and then stays there, so the lane's gain rises once the data
arrive. At 630 mVppd it keeps rising through the run, from 142 to 160 mV on the even summer and
from 131 to 168 mV on the odd one. At ss and 100 mVppd it moves by at most 6%, without a trend.

The ``model_large`` chains at tt show the same. The rms of vga2 over the pads, over 2 ns windows
from 2 ns on, runs from 2.25 to 3.17 at 88 mVppd, from 0.76 to 1.05 at 280 mVppd and from 0.49
to 0.70 at 560 mVppd, while at ss it stays within 4% at every level. That step gives a
mean-power excess of 1.56 dB at 88 mVppd (code 56) at tt against -0.11 dB at ss, and the
expansion fit leaves 5.3 mV rms at vga2 at tt against 0.23 mV at ss. The expansion's branches
act on powers of the pads' level through 600 ps kernels, so they cannot carry a gain that
follows the signal over nanoseconds. At 100 mVppd they add 0.02 dB, and the model's eye missed
the whole excess.

Cause
-----

At tt the merged VGAs' gain rises with the signal over several nanoseconds. The AGC used the
measured excess through its large-signal table, but the model's samples took only the
expansion's branches, which give almost none of it at the lower levels.

Fix
---

The model now takes, at each large-signal row, the branches' own excess in rms at the summer
over one PRBS7 period, at the row's own code and launch, and puts the rest of the measured
excess on the cursors as a gain. The gain is interpolated on the pads' level as the table is.
The ``model`` step passes each row's code to ``sunward_rx.modelbuild`` (``--large-signal-codes``).
At tt the rows give 1.55, 1.29 and 0.57 dB at 88, 280 and 560 mVppd, and at ss -0.11, 0.02 and
0.08 dB.

The model's eyes below were recomputed offline with ``python -m sunward_rx.eye compare`` on the
model files of the same CI run, with the codes of its ``model_large`` rows added, at the codes
the logic trained in that run.

======  ======  ==============  ================  ================
Corner  Launch  Transistors,    Model before, mV  Model after, mV
        mVppd   mV
======  ======  ==============  ================  ================
tt      100     192.5           162.5 (15.6%)     190.0 (1.3%)
tt      630     236.1           185.1 (21.6%)     198.5 (15.9%)
ss      100     171.7           168.4 (1.9%)      166.7 (2.9%)
ss      630     203.6           205.8 (1.1%)      207.3 (1.8%)
======  ======  ==============  ================  ================

The gain also reaches the logic's training, which runs around the model, so the trained tap and
error level at tt move with it. The lane bench at tt on commit 770c5b9
(``signoff sim signoff/lane.toml lane --corner tt -j 2``, schematic, 254 and 127 bits) trained
AGC code 49, tap 5 and error level 14 at 100 mVppd (4 and 12 before) and the same codes as
before at 630 mVppd (0, 8 and 19). Its figures:

======  ==============  ========  ==============  ===============
Launch  Transistors,    Model,    Error           Error slicer
mVppd   mV              mV                        changes
======  ==============  ========  ==============  ===============
100     193.4           193.8     0.16%           80
630     236.1           198.4     15.95%          21
======  ==============  ========  ==============  ===============

Both PRBS7 runs were free of errors, so ``model_agreement`` and ``model_agreement_630`` are met
at tt. The ss and ff corners were not run on this commit.

What is left
------------

At 630 mVppd the model stays 16% low at tt. Its samples there spread further below their mean
than the transistors' (the lowest one 72 mV under the ones' mean against 34 to 37 mV), and
the spread comes from the expansion's branches, which were fitted at code 8 and are applied in
mV at the summer at the trained code 0. With the branches scaled by the gain law from code 8 to
code 0 the offline eyes came out 11.5% low at tt and 3.2% high at ss at 630 mVppd, but no
transistor run at code 0 supports that scaling, so it was not committed. The transistor eye
at 630 mVppd also comes from a run whose gain is still rising at its end.

The rising gain itself belongs to the VGAs at tt and was not traced to a node here. A lane run
that also writes the VGAs' common mode and ``vc1`` and ``vc2`` would show whether it is a bias
that follows the signal.

Expansion fitted at code 0
--------------------------

In the two-core CI run of commit 8b1d2aa (schematic, 127 bits at 630 mVppd) the loop rested at
code 0 at every corner, and the model's eye at 630 mVppd missed by 16.0% at tt (model low),
5.2% at ss and 23.3% at ff (model high). The branches were still fitted at the law's code for
560 mVppd (code 8, code 7 at ss) and applied unscaled at code 0.

The first attempt was offline, with a short script on ``LaneModel`` and that run's model files
and PRBS7 waves, at the codes trained in the run. Scaling the branches by the law's gain from the fit's code to code 0 (0.745, 0.769
and 0.746 at tt, ss and ff) gave these eyes:

======  =======  ==============  ================  ==================
Corner  Tap      Transistors,    Model as run, mV  Branches scaled,
        code     mV                                mV
======  =======  ==============  ================  ==================
tt      8        236.0           198.4 (16.0%)     210.8 (10.7%)
ss      11       210.7           199.7 (5.2%)      203.0 (3.6%)
ff      17       143.8           177.3 (23.3%)     162.8 (13.2%)
======  =======  ==============  ================  ==================

The scaling brings every corner within 20%, but no transistor run at code 0 supported it. The
even summer samples of the ff run at the rising ``ck0`` crossings, and the model's own samples,
were fitted on the bits by least squares (tap in, h1 is the post-cursor less the tap):

============================  =======  =======  =======  ================
Source at ff, tap 17          h-1, mV  h0, mV   h1, mV   Residual, mV rms
============================  =======  =======  =======  ================
Transistors, even             18.6     108.5    -17.3    14.5
Model as run                  3.1      149.5    -3.3     25.8
Model, cursors alone          2.8      96.0     -27.8    4.5
Model, branches alone         1.8      77.6     42.1     45.0
============================  =======  =======  =======  ================

The model and the transistors part at the branches. The code 8 branches add 77.6 mV to the main cursor and 42.1 mV to
the post-cursor at code 0, where the transistors' main cursor lies only 12.5 mV above the
cursors' own, and their post-cursor without the tap is about 12 mV. The transistors also carry
a pre-cursor of 18.6 mV against the model's 3 mV, from the sampling phase described above.

Fix
~~~

The ``model_large`` step now runs the top pad level (560 mVppd) a second time at code 0, as its
own deck, and fits the expansion on both chains. The model file keeps both fits under
``expansion`` and ``fits``. Between two fits' codes the model interpolates their branches
linearly in the law's gain, and beyond the outer fits it holds the nearer one, so the lower
levels' rows and the 100 mVppd launch keep the code 8 branches as before. The step starts
at most three chains at once, and the code 0 chain starts when the first one ends. Each chain
took 20 to 29 CPU s in the runs below.

``LaneModel.expansion_shortfall`` now passes the expansion it is building to ``expanded_mv``
instead of setting the model's own first.

The lane runs below were made on commit 7e59799 with
``signoff sim signoff/lane.toml lane --corner ff`` (and ``--corner tt`` and ``--corner ss``),
schematic, 254 bits at 100 mVppd and 127 bits at 630 mVppd. The lane bench runs the blocks'
steps first, so these are also its ``model_large`` rows. The ``blocks`` bench on commit a99323f
(``signoff sim signoff/lane.toml blocks --corner ff``, and ``--corner ss`` and ``--corner tt``)
gave the same figures, and took 486, 365 and 537 CPU s at ff, ss and tt against 391, 338 and
618 s in the CI run, on a machine shared with other runs:

======  ======================  ======================  ===================  ===================
Corner  Excess at the law's     Excess at code 0, dB    Fit residual at      Linear gain at
        code, dB                (model's own)           vga2, mV (law, 0)    vga2 (law, 0)
======  ======================  ======================  ===================  ===================
tt      3.88 (code 8)           3.23 (2.99)             5.33, 3.02           0.425, 0.321
ss      1.45 (code 7)           1.57 (1.43)             0.23, 0.17           0.331, 0.265
ff      4.99 (code 8)           3.83 (3.62)             0.49, 0.21           0.305, 0.256
======  ======================  ======================  ===================  ===================

The model's own excess at code 0 was taken offline on each run's model file (the branches plus
the shortfall of the 560 mVppd row, which still comes from code 8). The lane at 630 mVppd:

======  ===============  ===============  ===============  ===============  ============
Corner  Trained tap and  Transistors,     Model, mV        Error slicer     Errors
        level codes      mV                                changes
======  ===============  ===============  ===============  ===============  ============
tt      6, 16 (8, 19)    233.3            208.2 (10.75%)   37 (21)          0
ss      9, 17 (11, 17)   211.7            196.1 (7.38%)    23 (23)          0
ff      11, 12 (17, 15)  164.7            161.5 (1.93%)    29 (19)          0
======  ===============  ===============  ===============  ===============  ============

The figures in parentheses are from the CI run of 8b1d2aa. At ff the error slicer's pairing
found no mismatch among 14 checked samples (1 of 15 before). The 100 mVppd runs kept their
codes and eyes (0.17%, 2.95% and 1.43% at tt, ss and ff). Every other row of the bench was met
at the three corners except ``agc_regulates_630`` (the loop on its floor at code 0) and, at
tt, ``agc_flip`` (2 codes). At ss the error grew from 5.2 to 7.4%, because the model's eye at
code 0 now falls by 3.6 mV and the retrained tap moved the transistors' eye by 1 mV.

On the ff run, the fit at code 0 gives the model a main cursor of 127.5 mV, a post-cursor of
-2.8 mV and a pre-cursor of 2.9 mV (tap 11), against 108.6, -6.8 and 18.7 mV for the
transistors' even samples. The eyes agree, but the model's main cursor is still 17% high and
its pre-cursor low. At tt the model gives 148.9, 0.8 and 7.5 mV (tap 6) against 142.8, -0.3
and 17.4 mV, and at ss 131.3, 1.2 and 5.5 mV (tap 9) against 124.6, -12.5 and 15.5 mV. At
every corner the model's pre-cursor stays 10 to 16 mV below the transistors'.

What is left
~~~~~~~~~~~~

The shortfall of the 560 mVppd row is still taken at the law's code, and at code 0 the model
gives 0.14 to 0.24 dB less excess than the code 0 chain measures. The row
``agc_regulates_630`` keeps the loop at code 0, where the fit at code 0 now serves.

The gain that rose through the run at tt came from the AGC DAC's replica loops, which rang
(design note "VGA gain that rises over nanoseconds at tt"). With those loops damped and the
fits at both codes, the two-core CI run of f6068d5 (schematic, 254 and 127 bits) gave model
errors of 0.1, 2.9 and 1.4% at 100 mVppd and 1.4, 7.4 and 1.9% at 630 mVppd at tt, ss and
ff, and the excess at code 0 at tt fell to 2.42 dB (3.23 dB with the ringing).
