VGA gain expands with the signal
================================

With a large sine at the pads the cascade gives more gain than its small-signal law. The
``vga`` step of the ``blocks`` bench measures the gain at 1 GHz with a sine of a given level
at the pads, at the code whose small-signal gain brings that level to the detector's 200 mVppd,
and prints how far it lies above the small-signal gain at 1 GHz at the same code. On the
present circuits, with the string refitted by ``tclsh benches/agcfit.tcl``, it gives the following.

========  ===============  =================  =================  =================
Corner    560 mVppd,       560 mVppd          280 mVppd          88 mVppd
          code 0
========  ===============  =================  =================  =================
tt        +7.21 dB         +6.75 dB, code 3   +2.53 dB, code 22  -0.07 dB, code 52
ss        +3.66 dB         +2.83 dB, code 10  +0.93 dB, code 30  -0.20 dB, code 63
ff        +10.31 dB        +9.80 dB, code 2   +4.44 dB, code 18  +0.44 dB, code 46
========  ===============  =================  =================  =================

At 630 mVppd launch the pads see about 560 mVppd and the loop needs about -8.9 dB. Code 0
gives -10.1 dB in small signal at tt but about -2.9 dB at that level, so the loop rails at
its floor.

Cause
-----

The triode degeneration devices work below threshold over the whole string. There the current
of a device whose source and drain sit at +-v about their common mode grows as sinh(qv/kT),
so at the +-100 mV that the sources carry at 560 mVppd it conducts many times its small-signal
share, and the stage loses its degeneration at the peaks. At code 0 vga1 expands by 3.9 dB and
vga2 by 3.4 dB at tt. A smaller part comes from vga1's tails. The sources sit at 0.19 V and
swing by about +-110 mV, and the tail devices, whose output resistance is only about 1 kohm at
0.18 V, leave saturation on the low side. With the degeneration device held off and a 1.15 kohm
resistor in its place, vga1 still expands by 1.1 dB, and by -0.1 dB with ideal tail currents
(a test deck only). Input pairs four times wider raise the sources to 0.25 V and cut that part
to 0.3 dB.

Attempts
--------

Every attempt was refitted at tt with the fit of ``benches/agcfit.tcl`` to 63 equal steps over
21 dB. For attempts 1 and 2 the law at ss and ff is computed from the stage curves of the fit's
deck and the string's operating point at that corner, which reproduced the bench's law within
0.01 dB on the present circuits, and the large-signal gain comes from the same transient as the
bench with the control voltages held at the taps. Attempt 3 was run through the ``vga`` step at
the three corners. The excess is given at code 0 and at the code for 560 mVppd.

1. A 1.0 kohm resistor across the sources of vga1 (1.2 kohm in vga2) sets the lowest gain, so
   that the triode devices carry little of the degeneration at the low codes. The input pairs
   grow to 1440 and 1200 fins for tail headroom, vga2's triode device shrinks to 110 fins so
   that the trim segments stay positive, and the string's base diode grows to 2000 fins to
   reach the lower control voltage of code 0.
2. Two strong-inversion devices with their gates at ``vdd`` set the lowest gain instead (8 fins
   in vga1 for -3.9 dB, 4 fins in vga2 for -6.2 dB), and the wipers change roles, so that vga2
   ramps over codes 0 to 31 while vga1 holds its linear floor through the codes that see large
   signals. The triode devices keep their size, the base diode grows to 4000 fins, and the law
   runs from -9.8 to +11.2 dB because the two floors already give -10.1 dB.
3. As attempt 2, with the triode devices cut to 90 and 75 fins, so that they ramp nearer
   threshold where their conductance is closer to linear, and a 6000-fin base diode. The law
   runs from -10.1 to +10.9 dB.

==========  ======  =====  =========  ========  ==========  =====================
Attempt     Corner  Range  Largest    Straight  Excess,     Excess, 560 mVppd
                           step       line      code 0      code
==========  ======  =====  =========  ========  ==========  =====================
present     tt      21.00  0.334      0.002     +7.21       +6.75 (code 3)
present     ss      17.54  0.339      0.364     +3.66       +2.83 (code 10)
present     ff      22.93  0.405      0.360     +10.31      +9.80 (code 2)
1           tt      20.97  0.334      0.007     +2.30       +3.79 (code 3)
1           ss      16.83  0.355      0.567     +0.72       +1.45 (code 20)
1           ff      24.10  0.509      0.811     +5.70       +5.70 (code 0)
2           tt      20.99  0.334      0.003     +0.90       +1.69 (code 3)
2           ss      17.99  0.342      0.324     +0.35       +0.38 (code 13)
2           ff      22.75  0.415      0.437     +2.54       +2.54 (code 0)
3           tt      20.99  0.334      0.004     +0.06       +0.82 (code 3)
3           ss      17.59  0.369      0.508     +0.06       -0.04 (code 16)
3           ff      22.75  0.473      0.726     +0.49       +0.49 (code 0)
==========  ======  =====  =========  ========  ==========  =====================

All figures are in dB. Attempt 1 also drops vga1's bandwidth to 9.3 GHz and raises the two
stages' current to 4.55 mA at tt, because the tails carry more at the higher source node.
Attempts 2 and 3 keep the currents (4.38 mA at tt) and give at least 20 GHz a stage. At 280 and
88 mVppd attempt 3 stays within 0.31 dB of the small-signal law at every corner. A step between
attempts 2 and 3 (120 and 100 fins) gives 0.352 and 0.426 dB as the largest steps at ss and ff
and +1.54 dB at code 0 at ff.

Outcome
-------

The excess can be held to about 1 dB at every corner (attempt 3), but only with a linear floor
that does not follow the subthreshold devices over process and temperature. The law then bends
the other way at ss and ff: at ss the largest step of attempt 3 is 0.369 dB, which fails the
``agc_step`` row that ss meets today, and at ff the step and the distance from a straight line
grow from 0.405 and 0.360 dB to 0.473 and 0.726 dB. Because those rows would get worse, the
circuits stay as they are, with the refitted string, and this stays open. The floor design
needs a string span that follows the subthreshold slope over temperature, the same change that
"AGC range at the slow corner" asks for, and should be tried again with it. Its base diode of
several thousand fins would also need a better reference one threshold below the present one.

With a law that follows the stages
----------------------------------

Since the DAC sets each code's gain through replicas of the stages ("AGC range at the slow
corner"), a linear floor no longer bends the law at ss and ff, because the replicas carry the
floor too. A resistor floor with vga1 held on it below code 32 gave +2.10, +0.83 and +3.07 dB
at code 0 at tt, ss and ff, but its step from code 31 to 32 at ss was 0.434 dB. The circuits
now have floors 0.7 to 1.6 dB below each stage's gain at code 0, with both servos engaged at
every code, and give the following after the string's fit.

========  ===============  =================  =================  =================
Corner    560 mVppd,       560 mVppd          280 mVppd          88 mVppd
          code 0
========  ===============  =================  =================  =================
tt        +3.87 dB         +4.91 dB, code 4   +1.68 dB, code 22  +0.06 dB, code 52
ss        +2.22 dB         +2.29 dB, code 3   +0.49 dB, code 21  -0.20 dB, code 51
ff        +7.14 dB         +8.39 dB, code 4   +3.51 dB, code 22  +0.29 dB, code 53
========  ===============  =================  =================  =================

The triode devices still carry the last 0.7 dB of each stage's gain at code 0 and more above
it, so the excess is smaller but not gone, and the loop still rests at its floor at 630 mVppd
launch. Floors closer to code 0 would leave the servos almost no control at code 0 at ff,
where the floors sit highest.

Resistor groups in vga1
-----------------------

Attempt 4 of the design note "Crossed corners" (section "Gain law at every crossing")
takes the triode device out of vga1 and sets vga1's gain by resistor legs switched by the
code's upper three bits, with a wider pair for the tails' headroom, while vga2 makes the
steps inside each group. It brings the excess within 1 dB at every level and corner on test
decks (at most +0.85 dB, ff, code 0), and to +0.75, +0.51, +0.17 and +0.22 dB on the
``blocks`` bench at tt. Its law misses the step row at crossings of every corner, because
the ``vc2`` servo's error moves as ``vc2`` falls back at every group, so the circuits stay
as above.
