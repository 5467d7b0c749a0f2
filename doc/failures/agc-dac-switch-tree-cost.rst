AGC DAC switch trees cost most of the gain law's CPU
====================================================

Seen
----

The lane holds 1,540 transistors, and the AGC DAC held 692 of them. Its
decoder and switch trees took 642: input buffers, two NAND3 predecoders, 64
one-hot select lines with break-before-make and their inverters, and a
complementary transmission gate from each tap to each wiper. They stand still
during a run, but ngspice evaluates every one at every Newton iteration. The
64 gain decks of the ``vga`` step, one deck a code with about 300 to 600
iterations of dynamic gmin stepping, took 123.9, 74.8 and 136.2 s of CPU at
tt, ss and ff. A bench that runs the law at 18 corner crossings would have
spent about 35 CPU minutes of CI on it.

Cause
-----

A one-hot decode spends a select line of five devices on every code and two
devices on every tap of every wiper. The switches only carry the DC level of a
tap to the gate of a servo's input pair, which a much smaller tree can do.

Fix
---

Each wiper now reaches its tap through two levels of single PMOS switches.
Tap k joins group node k/8 on a line of the low predecoder (bits 0 to 2), and
each group node joins the wiper on a line of the high predecoder (bits 3 to
5). The vga1 target has four groups of its own for taps 14 to 45, and tap 46
joins ``wipe1`` on ``agcb5`` from code 32. The string, the replicas and the
servos are unchanged. One low line is low at every code, so every group node
sits on a tap at every code and none is left floating.

The taps sit at 0.42 to 0.5 V, so a PMOS with its gate at 0 V passes them at
every corner. The on resistance of a 1-fin switch with 1 mV across it is
below.

==================  =======  =======  =============  =============
Process             Supply   T        At 0.42 V      At 0.5 V
==================  =======  =======  =============  =============
tt                  0.7 V    25 C     13.9 kΩ        10.4 kΩ
ss                  0.665 V  105 C    19.3 kΩ        14.9 kΩ
ss                  0.665 V  -40 C    16.1 kΩ        11.5 kΩ
ff                  0.665 V  105 C    11.7 kΩ        9.2 kΩ
ff                  0.735 V  -40 C    10.0 kΩ        7.3 kΩ
==================  =======  =======  =============  =============

The low lines count down in the odd groups of eight. Transmission-gate
multiplexers fold bits 0 to 2 on bit 3 ahead of the low predecoder, which
costs 24 devices. A step of one code then moves either the low lines or the
high lines, never both, and at a carry the group node that is switched in
already sits on the next tap. At the step from code 31 to 32 only one switch
opens and one closes on each wiper.

Each bit is buffered twice, ``agcb`` through one inverter and ``agcd``
through two, and the NAND3 stacks are as strong as their pull-ups, so the
complementary lines cross together and the charge they couple into a tree
cancels. A switch whose source sits at a tap conducts only once its gate is
below about 0.25 V, so on crossing edges the opening switch stops before the
closing one starts. At the step from code 31 to 32 and back the high lines
cross 0.25 V 6 to 10 ps apart, break first, at tt, ss and ff. Within a group
the two low lines can both sit below 0.25 V for about 2 ps, which joins two
adjacent taps through two switches and keeps the group node between the two
codes' levels.

Sizing for a slow make and a fast break made the glitch larger. In a
two-level tree with straight low lines, a weaker high stack or 0.5 to 1 fF
on the high lines raised ``agc_glitch_mv`` at tt from 0.16 mV to 0.29 to
0.70 mV, because the charge of the opening switch then sits longer on the
floating wiper.

Candidates
----------

Three structures were measured in a copy of the ``vga_gain`` and
``agc_glitch`` decks with the new subcircuit in place of the DAC. The glitch
is the ``agc_glitch_mv`` figure for 31 to 32 and back.

=========================================  =======  ==========  ==========
Decoder and switch trees                   Devices  Glitch, tt  Glitch, ff
=========================================  =======  ==========  ==========
Binary tree straight from the code bits    182      2.8 mV
Two levels, low lines in straight order    229      0.15 mV     0.71 mV
Two levels, low lines folded on bit 3      265      0.07 mV     0.37 mV
=========================================  =======  ==========  ==========

In the binary tree the nodes of the half that a carry switches in still hold
the taps of the last code in that half (taps 63, 47, 39, 35 and 33 at the step
from 31 to 32). Their charge pulled ``wipe2`` 20 mV below its new tap for
about 300 ps. With straight low lines the group node switched in at a carry
sits on the far end of its group, 7 codes away. The folded two-level tree was
kept.

Figures
-------

The ``blocks`` bench ran at each corner with ``signoff sim``, and the base
figures come from a run of the one-hot DAC at the same commit.

=======================================  =========  =========  =========
                                         tt         ss         ff
=======================================  =========  =========  =========
CPU of the 64 gain decks, one-hot        123.9 s    74.8 s     136.2 s
CPU of the 64 gain decks, two-level      86.5 s     47.9 s     71.0 s
CPU of the whole bench, one-hot          761 s      514 s      621 s
CPU of the whole bench, two-level        593 s      409 s      510 s
``agc_glitch_mv``, one-hot               0.080      0.211      0.273
``agc_glitch_mv``, two-level             0.070      0.188      0.369
``agc_glitch_mv``, ideal wiper step      0.047      0.186      0.374
=======================================  =========  =========  =========

The DAC now holds 315 transistors, 265 of them in the decoder and switch
trees, and the lane 1,163. In the copy of the gain deck the 64 codes at tt
need more Newton iterations than before (38,000 against 35,000), but each
iteration costs about half as much. At 18 corner crossings the law now costs
about 20 CPU minutes.

At ss and ff the glitch figure is the servos' own overshoot. ``vc2`` runs
ahead while ``vc1`` settles, and a wiper stepped by an ideal source in 20 ps
gives the same figure. The one-hot DAC read 0.273 mV at ff because its
wipers moved more slowly. Against these figures the step of one code moves
``vc1`` by 2.5 to 4.9 mV and ``vc2`` by 1.0 to 2.8 mV within the bench's
2.4 ns.

Every code of the gain table lies 0.005 to 0.033 dB below the one-hot DAC's,
most at code 0. The gain decks give every node a 10 GΩ shunt, and the
internal nodes of the devices on a wiper draw its current through the switch
that feeds it. The one-hot ``wipe2`` carried 129 device terminals and sat
34 µV below tap 0 at tt, and the two-level one carries 9 and sits 15 µV
below. Without the shunt the two-level DAC puts its wipers within 2 µV of
their taps at every code and corner, and the gains of the two DACs agree
within 0.0035 dB at codes 0, 5, 20, 31, 32, 45 and 63 at tt and ss. Every row
of the step still holds.

=====================  ===================  ===================  ===================
Row                    tt                   ss                   ff
=====================  ===================  ===================  ===================
``vga_gain_range_db``  20.796 to 20.817     20.956 to 20.984     20.692 to 20.709
``vga_max_step_db``    0.3356 to 0.3364     0.3366 to 0.3369     0.3366 to 0.3371
``vga_linearity_db``   0.0070 to 0.0075     0.0368 to 0.0342     0.0708 to 0.0717
``stat_eye``           111.6 to 111.4 mV    105.9 to 105.7 mV    100.5 to 100.4 mV
``agc_settle``         1.648 µs             1.552 µs             1.776 µs
=====================  ===================  ===================  ===================

The ``lane`` bench at tt still gave 0 bit errors at 100 and at 630 mVppd.
Its runs cost the CPU below. The two lane runs take the same 11,654 and 7,781
time points as before, and under KLU their cost hardly depends on the DAC.

==================================  =======  =========
Run at tt                           One-hot  Two-level
==================================  =======  =========
``lane``                            382 s    375 s
``lane_630``                        263 s    269 s
``strobe_100_c49``                  239 s    139 s
``strobe_100_c51``                  233 s    144 s
``lane_cpu_s_per_bit``              0.961    0.943
==================================  =======  =========

The operating point converged at every code, one deck a code, at ff with
105 C and 0.735 V and at ss with -40 C and 0.665 V, with and without the
10 GΩ shunt, and without it at the three locked corners.
