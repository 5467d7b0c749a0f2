Model summer without its limit
==============================

The lane model was linear after the VGAs. At 630 mVppd it scaled the cursors by the VGAs'
large-signal excess, so at the lane's codes its main cursor at the summer was 222, 157 and
284 mV at tt, ss and ff, while the transistor lone bit gave 135, 137 and 124 mV. The model's
PRBS7 pattern eye at 630 mVppd left the excess out and gave 200, 179 and 164 mV against
transistor eyes of 319, 265 and 286 mV, errors of 32 to 43%. With cursors that large, the
logic bench's 630 mVppd case put the main cursor far beyond the top of the error level DAC.

Cause
-----

The summer's main pair steers its whole tail current, about 0.53 mA a side, into 225 ohm
loads, so its differential output is bounded. A dc sweep of the CTLE and the even
summer with its slicer loads gave a static limit of 255, 287 and 223 mV at tt, ss and ff.
Pulses as wide as the lone bit at vga2's output reach 284, 311 and 253 mV, about 10% higher,
because the source nodes' capacitance adds its current to the tails' during an edge. At tt the
CTLE stays within 2% of linear up to 150 mV at its input, where the summer is already at 92%
of its limit, so the summer sets the limit. A lone bit, which steps the source by twice the
launch, drives the summer into that limit at both launches.

Fix
---

The ``model_limit`` step of the ``blocks`` bench drives the CTLE at vga2's common mode with
eight pulses of 10 to 300 mV, alternating in sign, and fits the summer's peaks to
``y = x / (1 + |x / L|^n)^(1/n)``, where x is the input times the smallest pulse's peak
gain. The model file keeps L and n under ``limit``. The tap pairs drain into the
summer's loads beside the main pair, so the model limits the linear sum of the cursors and
subtracts the tap after it, in ``summer_samples``, in the PRBS7 pattern eye and in the
statistical eye. The pattern eye now also takes the VGAs' excess, as the cursors do.

======  ======  =========  ==========  ===============  ==============
Corner  L, mV   n          Fit error   Peak gain,       Peak gain,
                           of L        pulses           AC cascade
======  ======  =========  ==========  ===============  ==============
tt      283.9   2.74       0.76%       3.051            3.051
ss      310.6   2.72       0.82%       2.822            2.832
ff      252.6   2.69       0.77%       2.980            2.969
======  ======  =========  ==========  ===============  ==============

The figures below take the codes of the transistor runs of the ``lane`` bench and compare
with their eyes and lone bits.

======  ==========================  ==========================  =====================
Corner  Eye at 100 mVppd, mV        Eye at 630 mVppd, mV        h0 at 630 mVppd, mV
        (before, after, lane)       (before, after, lane)       (after, lone bit)
======  ==========================  ==========================  =====================
tt      194.9, 188.5, 208.4         200.1, 342.2, 319.0         129.2, 134.9
ss      185.2, 180.0, 179.8         179.3, 251.1, 264.6         120.8, 137.5
ff      188.2, 180.1, 197.7         164.1, 345.7, 285.7         121.3, 123.8
======  ==========================  ==========================  =====================

The errors at 630 mVppd fall to 7.3, 5.1 and 21.0%, and those at 100 mVppd move from 6.5,
3.0 and 4.8% to 9.6, 0.1 and 8.9%.

What is left
------------

The lane bench sends its lone bit and its PRBS7 at 3 ns after a start from zero, before the
VGAs' common mode has settled (see "Model pulse against the lone bit"). A lone bit of 20 mVppd,
scaled back, gives a small-signal gain 1.35, 1.33 and 1.34 times the model's at the codes of
the 100 mVppd runs. With the model's gain raised by the same factors at both launches, its
lone bit comes within 1.4% of the transistors' at both launches and every corner, which
supports the limit. Its
PRBS7 eyes then come out 22 to 37% high, so the eye comparison still depends on the gain
drift during the run. That needs a lane run that starts from a settled operating point.
