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

============================================  ===========================  ================
Change                                         Code 16 threshold, mV         Level gain
============================================  ===========================  ================
Flat staircase, one clock buffer for both      142.2                         1.27
Tap code 5 on the summer (not narrowed)        below 147 (CM 7.6 mV lower)   below 1.31
No data slicer on the summer                   below 136.8                   below 1.22
1010 data, ones stepping each period           138.2                         1.23
Own clock buffer per code (kept)               143.2                         1.28
Cosine data, threshold on an unloaded twin     above 135 (peak on ``ck0``)   above 1.20
summer's peak                                  131.6 (peak 8.5 ps late)      1.17
============================================  ===========================  ================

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
