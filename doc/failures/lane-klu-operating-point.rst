Lane runs without an operating point at ff
==========================================

At ff the lone bit and the PRBS7 run at 630 mVppd (AGC code 0) found no
operating point under KLU: gmin and source stepping failed, with "trouble with
node xch.pt", and the lane bench stopped in the CI run of e0bf1c5. The front's
own operating-point deck for the lone bit at code 46 failed the same way under
the sparse solver after about six minutes, while KLU found it.

Cause
-----

Not found. Leakage-held nodes of the AGC DAC and the channel's lossless line
leave the matrix close to singular at these codes, and the two solvers fail on
different decks.

Fix
---

A lane deck that loses its operating point under KLU runs once more at once
with every node shunted by 10 Gohm, as the gain decks already are; at ff that
found it in 13 s. The front's deck retries with KLU where the sparse solver
fails. Both reruns print a line in the bench's log. In the clean-clone CI run
of 114b55b both reruns happened at ff only, and the lane at ff met its rows.

With every wire load doubled (``make wireload`` on commit 1dc1a24), the
PRBS7 run at 100 mVppd at ff found its operating point under KLU but stopped
at 5 ps with "Timestep too small", trouble with node ``xch.pt``, after a
singular-matrix warning at a switch of the AGC DAC. Since then a lane deck
that stops on its time step under KLU also runs once more with the 10 Gohm
shunt.

In the rerun of that study at ff (commit 3b5d68c) the 100 mVppd run carried
its bits with the shunt, but the 630 mVppd run stopped on its time step at
11.7 ns with the shunt too, again with trouble at ``xch.pt`` after
singular-matrix warnings at switches of the AGC DAC and at ``cmsrc`` of
vga2's common-mode loop.

Time step stops with every wire load doubled
--------------------------------------------

Every stop points to the channel's lossless line, and none to a node of the
lane that loses its path. At the last accepted point before the 100 mVppd
stop every node of the deck lies between -0.15 and 0.9 V, and the next step
fails at every size that ngspice tries, down to 5e-24 s. The singular-matrix
warnings at a stop, where there are any, name a different node in each deck,
while the trouble is always at ``xch.pt``, the line's far end. How the line leads
ngspice into the singular solve was not traced in its sources.

The lane bench on commit 14ae28f no longer reaches its PRBS7 runs at ff
(design note "Error level step outside its span at ff"), so the runs below
use decks that the bench's own procedures wrote (``settle::start`` on
``lane_prbs.sp``, with the netlist and header of ``signoff sim
signoff/lane.toml lane --corner ff --at cwire=0.3e-15``) on assumed codes.
The 630 mVppd deck is at AGC code 0, tap 7 and level 16. The 100 mVppd deck
is at AGC code 60, tap 7 and level 13. Both decks take a clock delay of
40 ps and a flight of 1.9 ns. Every run is on the schematic at ff with
``cwire`` 0.3 fF.

==============================================  ==============================
Deck                                             Result
==============================================  ==============================
630 mVppd, stop 20 ns                            reached its stop
630 mVppd, stop 21.78 ns (127 bits)              stopped at 20.709 ns
100 mVppd, stop 31.94 ns (254 bits)              stopped at 11.185 ns
100 mVppd, clock 0.5 ps later                    stopped at 14.149 ns
100 mVppd, ``cwire`` 0.31 fF                     stopped at 13.748 ns
100 mVppd, line delay 1.6967 ns                  stopped at 10.309 ns
100 mVppd, line with ``abs=1e20``                stopped at 11.185 ns
Both, 10 Mohm on the divider's keeper nodes      stopped at 20.709 and 11.185 ns
Both, each line replaced by 1 milliohm           reached 21.78 and 31.94 ns
==============================================  ==============================

Every stop had a step of 5e-24 s with trouble at ``xch.pt``. The warnings
before them named the level DAC's pass devices, a keeper of the clock
divider, the error slicer's tail, the AGC DAC's ``foldb2`` and a node of the
level DAC's tree, and the clock and ``cwire`` decks stopped without one. Any
change that moves the time points moves the stop, so the stop does not mark
a state of the lane. Raising the line's ``abs`` to 1e20, which in the
ngspice sources turns off the line's own breakpoints and step limit, and the
leaks on the divider's keeper stacks (whose two devices can both be off) did
not change a single time point. With the line taken out, both decks ran to
their ends, but without the flight time their bits were not compared. No run
here carried bits on the lane with its channel.

The common-mode loop of vga2 keeps its path over the swing. In the 630 mVppd
deck at code 0, ``cmsrc`` stayed between 0.173 and 0.176 V with ``cmin`` at
0.500 to 0.505 V and ``cmout`` at 0.504 to 0.509 V, so both sense devices
kept about 0.33 V of gate drive. A DC sweep of vga2 alone at ff with
``cwire`` 0.3 fF and its input at 0.5 V common mode, from -0.6 to +0.6 V
differential, held ``cmout`` between 0.505 and 0.511 V and ``cmsrc`` between
0.177 and 0.180 V.

No circuit was changed. The stop is left open in the pending list as
``wire_load_ff_630``, because its remedy lies in the testbench's channel
(the delay element) or in ngspice, outside the lane's circuits.

The line was then moved to the channel's near end, between the
transmitter and the first bridged-T section, which leaves the channel's
transfer unchanged because both the line and the sections are matched to
50 ohm. The same two decks, with only the channel changed, stopped at
21.189 ns (100 mVppd) and 20.709 ns (630 mVppd), again on a step of 5e-24 s,
now with trouble at the line's new far end. That change was not kept. A
flight time carried by the transmitter's own waveform, with no line in the
channel, is the remedy left to try; it touches every deck that drives the
channel and the channel bench's pulse check, so it was not made here.

Cause found
-----------

The nominal lane at ff then stopped the same way, at 34.3 ps of its
100 mVppd run, under KLU and again with the 10 Gohm shunt (commit fd72805,
before the fix below). A copy of that deck ran 0.3 ns with the channel's
line in place, with it moved to the near end, with its ``rel`` removed and
with 1 fF at its far end: every one stopped at 34.289 ps, and with the line
replaced by 1 milliohm it stopped there too, now with trouble at ``txp``.
So the line was never the cause. 34.3 ps is 10 ps after the first clock
edge. The bench transmitter rested at exactly zero difference until its
first bit, so every slicer met an exact tie at its first decisions, and the
singular-matrix warnings named the slicers' internal nodes. With 1 mV of
difference at rest the same deck ran on.

Fix
~~~

The bench transmitter rests 1 mV on the side of a zero until its first bit
(``rxmeasure.measure``, ``IDLE_V``), 1% of the lowest launch. With it, on
commit fd72805:

=========================================  ==========  ==========  =============
Run, ff, schematic                          100 mVppd   630 mVppd   Errors
=========================================  ==========  ==========  =============
Nominal wire loads                          254 bits    127 bits    0 and 0
Every wire load doubled                     254 bits    127 bits    0 and 0
=========================================  ==========  ==========  =============

The commands were ``signoff sim signoff/lane.toml lane --corner ff --out
build/lane_ff`` and the same with ``--at cwire=0.3e-15 --out
build/wireload_ff``. With doubled loads the eyes at the summer were
191.2 mV and 0.928 UI at 100 mVppd and 143.2 mV and 0.856 UI at 630 mVppd.
Both runs miss only ``agc_regulates_630`` and ``model_agreement_630``, which
stand in the pending list with their own causes.
