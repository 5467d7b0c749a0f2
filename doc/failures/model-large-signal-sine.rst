Model's large-signal gain from a sine
=====================================

The model took the VGAs' gain expansion from the ``vga`` step, which drives the pads with a
1 GHz sine of a given level at the code where the small-signal law puts that level at the
detector's target. At tt that step gives 6.75 dB at 560 mVppd and 2.53 dB at 280 mVppd. With
that table the model's PRBS7 pattern eye at 630 mVppd launch, code 0 and tap 4, was 371 mV,
while the transistor lane on the same codes gave 234 mV (CI run of e0bf1c5, lane bench at tt,
127 bits). The logic, trained on that model, set the error level to code 30 (210 mV), above
every transistor sample of the summer, so the error slicer never changed state at tt and ss,
and the lane bench stopped in its error pairing.

Cause
-----

A sine holds its full swing every period. After the channel a PRBS7 reaches the pads' full
swing only on long runs, and the triode devices expand only there. The detector follows mean
power, so the loop needs the cascade's excess in mean power on the signal it really meets.

Fix
---

The ``model_large`` step of the ``blocks`` bench drives the pads through the channel with
PRBS7 at each of the three pad levels and, in a second chain in the same deck, at one eighth
of it, both at the code the ``vga`` step found for that level. The excess is the ratio of
vga2's rms swings, less their means, over one pattern period after 4 ns. At tt it gives
-0.02, 1.17 and 3.87 dB at 88, 280 and 560 mVppd (own driver on the blocks figures of the
same CI run). The model now reads that table, and the ``vga`` step's sine figures stay the
block's own characteristic.

With the new table the model's eye at 630 mVppd, code 0 and tap 4 is 290 mV against the
transistors' 234 mV, and without any excess it would be 196 mV. The eye grows less than the
mean power because the CTLE lifts the transitions, where the expansion is smaller than on the
long runs. The model's 630 mVppd eye stays about 24% high at tt, and the lane bench prints how
often the error slicer changed in each run.
