AGC range at the slow corner
============================

The ``vga`` step of the ``blocks`` bench gave 21.00 dB over the 64 codes at tt, but 17.54 dB
at ss (gain -11.51 to +6.03 dB) and 22.93 dB at ff, where the largest step was 0.405 dB. The
plan held the range still with a constant-gm bias and a string hung from a replica of the VGA
source node plus one triode threshold, with a span of a fixed I·R.

Cause
-----

Each stage's gain at 100 MHz follows A0 / (1 + gm / (2G + gt)) within 0.03 dB over its whole
control range. G is the conductance of the degeneration device at zero drain-source voltage
and gt is the output conductance of one tail. A fit of vga1's measured curve gives the
figures below.

======  =======  =======  =======
Corner  A0, dB   gm, mS   gt, mS
======  =======  =======  =======
tt      12.61    19.6     1.00
ss      10.00    14.8     1.19
ff      13.63    25.6     0.94
======  =======  =======  =======

The input pair works near weak inversion, so its gm follows 1/T while the bench's constant-gm
current stays near 20 uA, and at 105 C the common-mode injection devices shunt the loads more.
A0 falls by 2.6 dB at ss and rises by 1.0 dB at ff. End points that hold a conductance ratio,
G against a resistor or G against the pair's gm, keep the degeneration ratio and let the gain
move with A0. Computed from the measured stage curves, they give 17.9 dB at ss and 22.7 dB at
ff. Holding the gains of code 0 and code 63 themselves needs the ends of the string to move by
-22 and +58 mV at ss and by +22 and -5 mV at ff, which no threshold or kT/q term gives. Even
with both ends pinned to their gains at tt, the tt string between them leaves steps of 0.22 to
0.42 dB at ss, because there the top of the range lies where the stage gain flattens towards A0.

Fix
---

The DAC now sets gain instead of voltage. A replica of vga1 at 1/36 of its size drives a
replica of vga2 at 1/30, so that the second replica sees vga1's output common mode as vga2
does. Their input is 20 mV centred on vcm, made by 10 uA through 1 kohm on each side. A string
below vcm carries 10 uA too, with 2 kohm for each unit of gain, so the drop from vcm to tap k
is the cascade's target at code k times the replica's input. Two two-stage amplifiers compare
the replicas' outputs with the taps that the code selects. One drives vc2 until the cascade of
replicas sits at tap k. The other drives vc1 until the vga1 replica sits at tap k + 14 below
code 32 and at tap 46 above. The replicas keep each device's density and a common-mode loop
at half its current, and they follow their stages within 0.03 dB at every corner and control
voltage. The law is therefore set by the string's ratios, which ``make agcfit`` scales tap by
tap from the law measured at tt.

Two changes to the stages go with it. A resistor between the sources of each stage (1.25 kohm
in vga1, 1.4 kohm in vga2) sets a linear floor 0.7 to 1.6 dB below its gain at code 0, so the
triode devices carry only the rest at the low codes where large signals arrive. The triode
devices grow to 216 and 180 fins, so that the top of the range at ss needs less than 0.5 V, and
the injection devices to 180 and 150 fins, so that every replica device has whole fins.

The servo's first stage has a gain of about 10 and its output stage about 23 at tt, so its
input error follows vc by about 4 uV/mV. The output device is an eighth smaller than the
mirror, which puts the zero of that error near the lowest codes, where the replica's output is
smallest. The fit removes what is left at tt, and the range then moves by less than 0.3 dB over
the corners. After a one-code step at ss, the slowest case, vc1 settles to 2% in 17 ns, inside
the integrator's 32 ns.

Attempts
--------

Each attempt was run through the ``vga`` step at tt, ss and ff with its own driver, on a
string of the straight law before any fit. Attempt 3 was then fitted and run again.

1. Replica servo as above, without floors. The triode devices are cut to 144 and 120 fins and
   the injection devices grow to 180 and 150, so that every replica device has whole fins.
   The servos' input devices have 4 fins.
2. As 1 with floors of 900 ohm and 1.8 kohm, and vga1 held on its floor below code 32 (its
   servo runs to its rail) while vga2 ramps first. At ss vga1's floor lies 0.75 dB below its
   target at code 32, so vga1 jumps in there and vga2 falls back from 0.527 V, where its servo
   was furthest from its own balance. The step from code 31 to 32 is 0.434 dB.
3. The fix described above, with floors close below code 0 and both servos engaged at every
   code, before and after its fit (three passes of ``benches/agcfit.tcl`` at tt, 830 CPU s).

==========  ======  =====  =======  ========  ==========  =====================
Attempt     Corner  Range  Largest  Straight  Excess,     Excess, 560 mVppd
                           step     line      code 0      code
==========  ======  =====  =======  ========  ==========  =====================
present     tt      21.00  0.334    0.002     +7.21       +6.75 (code 3)
present     ss      17.54  0.339    0.364     +3.66       +2.83 (code 10)
present     ff      22.93  0.405    0.360     +10.31      +9.80 (code 2)
1           tt      20.91  0.339    0.079     +7.10       +6.49 (code 4)
1           ss      20.77  0.343    0.123     +3.00       +2.65 (code 3)
1           ff      20.95  0.340    0.117     +10.56      +9.72 (code 4)
2           tt      20.47  0.334    0.216     +2.10       +2.19 (code 3)
2           ss      20.53  0.434    0.321     +0.83       +0.74 (code 2)
2           ff      20.48  0.332    0.152     +3.07       +3.24 (code 3)
3           tt      20.63  0.335    0.088     +4.01       +4.83 (code 3)
3           ss      20.79  0.336    0.050     +2.24       +2.28 (code 3)
3           ff      20.53  0.335    0.154     +7.35       +8.39 (code 4)
3, fitted   tt      20.80  0.336    0.007     +3.87       +4.91 (code 4)
3, fitted   ss      20.96  0.337    0.037     +2.22       +2.29 (code 3)
3, fitted   ff      20.69  0.337    0.071     +7.14       +8.39 (code 4)
==========  ======  =====  =======  ========  ==========  =====================

All figures are in dB. Attempt 1 meets the rows but leaves the excess at code 0 at ff 0.25 dB
above the present one. Attempt 2 has the smallest excess but fails ``agc_step`` at ss.

Outcome
-------

Attempt 3, fitted, meets ``vga_gain_range``, ``agc_step``, the straight-line row and
monotonicity at tt, ss and ff, and it is the one now in the circuits. Its large-signal excess
is below the present one at every corner at code 0, 560 mVppd and 280 mVppd (at 280 mVppd
+1.68, +0.49 and +3.51 dB against +2.53, +0.93 and +4.44 dB at tt, ss and ff). At 88 mVppd it
gives +0.06, -0.20 and +0.29 dB against -0.07, -0.20 and +0.44 dB. Each stage keeps at least
20 GHz of bandwidth (vga2 at code 63 at tt gives the lowest, 20.3 GHz), and the two stages draw
the same currents as before. The DAC draws 0.20 mA at tt against 0.08 mA before (two replicas
of 80 uA, two servos of 15 uA, and 20 uA for the replicas' input and the string).

At the design review's crossed temperatures, which are not sign-off corners, the fitted law
gives 21.34 dB with a largest step of 0.355 dB (codes 0 to 2) at ss and -40 C, and 19.08 dB
with a straight-line error of 0.59 dB at ff and 105 C, where the design review found 22.66
and 17.36 dB with the string of a replica and a fixed I·R. At ff and 105 C the two floors
alone give -8.6 dB, above the -10.1 dB of code 0, so both servos run to their rails over the
lowest codes. Floors about 1.8 dB lower would clear that case at the cost of part of the
large-signal gain. This is open.

The replicas and servos are small. A 10 mV threshold shift on the vga2 replica's 6-fin
degeneration device, one sigma of the specification's mismatch, moves code 0 by -0.19 dB and
code 63 by -0.78 dB at tt. No bench draws mismatch for the DAC, so the law's spread over
mismatch is not measured, and silicon would need larger replicas or a trim.
