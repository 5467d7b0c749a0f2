AGC range at the slow corner
============================

The ``vga`` step of the ``blocks`` bench gives 21.01 dB over the 64 codes at
tt, but 17.55 dB at ss (gain -11.52 to +6.03 dB) and 22.95 dB at ff, where the
largest step is 0.403 dB. The plan held the range still with a constant-gm
bias and a string hung from a replica of the VGA source node plus one triode
threshold, with a span of a fixed I·R.

At 0.7 V that measure does not hold. To keep the triode devices above
threshold the control voltage would need about 0.19 + 0.3 + 0.2 V, which is
above the supply, so over most of the string the degeneration devices work
near or below threshold, where their conductance follows temperature and
process much more steeply than the bias does. Comparing the measured stage
curves, ss needs a string span 1.5 to 1.9 times that at tt and ff about 0.71
times, while the bias current times R moves it by 1.14 and 0.86. A span that
tracks absolute temperature would reach about 18.5 dB at ss and 22.0 dB at ff,
a figure computed from the curves and not simulated.

This is open. The rows ``vga_gain_range`` and ``agc_step`` stand in the
pending list with these figures until the corners are closed.
