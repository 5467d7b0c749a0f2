Lane runs started away from the front end's operating point
===========================================================

The PRBS7 run and the lone bit of the ``lane`` bench started from zero with
``uic`` and a 200 ps supply ramp, and the first bit left the transmitter at
3 ns. At tt the common mode of the pads, vga1 and vga2 was then 0.4770, 0.4762
and 0.4755 V, against 0.5000, 0.4992 and 0.4985 V at the operating point, and
at the end of the 32 ns PRBS7 run it was still 3 to 4 mV low. A lone bit of
20 mVppd reached the even summer with 1.35 times the peak of the same bit
through an AC analysis of the chain at its operating point. The transistor
lane ran at a gain that drifted during the run, and the model, which is built
from the settled AC responses, could not agree with it.

Cause
-----

The common-mode loops of both VGAs follow their input within 1 mV. The slow
part is the channel. Under ``uic`` its lossless line starts with no history,
so the pads sit near 0.26 V for the line's delay of 1.7 ns, and the shelf
sections then charge through the line for tens of nanoseconds. The VGAs'
source nodes follow the pads down, while ``vc1`` and ``vc2`` hang from the
bench's ``vcm`` through the AGC DAC's replica. The triode degeneration then
sees 23 mV more gate drive, and the gain rises.

Two simpler starts failed. Node voltages from an operating point, given with
``uic``, do not reach the charges of the BSIM-CMG devices, so every node jumps
at the first step. One loaded device started at its operating point of 77 mV
went to 24 mV within the first femtosecond. Without ``uic``, ``.ic`` on every
node holds both ends of the line and of each channel inductor at values that
differ in the tenth digit. The operating point then drives a large current
through each short, and the pads went to 2.9 V for one line delay.

Fix
---

``benches/blocks/settle.tcl`` runs an operating point of the run's own deck
with every clocked cell taken out (``slicer``, ``error_slicer``, ``clkbuf``,
``clkdiv``, ``dff`` and ``demux12``) and the summers' feedback held at the
levels that a run of zeros leaves. Instance and net names stay those of
``rx_lane``, so every node has the same name in the run. A second short run
lists the nodes of the whole deck. The run itself starts without ``uic`` from
its own operating point, with the analog nodes given as ``.nodeset`` and each
node inside the clocked cells held at zero by ``.ic``. The channel's line and
inductors then start with their DC currents. The supply and ``vcm`` are up
from the start, the clock sources hold their first level until their first
edge, and the latches and dividers resolve within 0.1 ns.

The table gives the common mode of vga2 at 3 ns in the lone-bit deck, and the
lone bit's peak over that of the AC pulse, for the start from zero and for the
start from the operating point, at the AGC codes of the runs (49, 61 and 47).
From the operating point the common mode stays within 0.5 mV of it until the
data arrive.

======  ===============  ==============  ================  ================
Corner  vga2 CM at the   vga2 CM at      Lone bit over     Lone bit over
        operating point  3 ns from zero  AC, from zero     AC, settled
======  ===============  ==============  ================  ================
tt      0.4985 V         0.4755 V        1.353             0.995
ss      0.4849 V         0.4623 V        1.342             0.996
ff      0.5057 V         0.4840 V        1.346             0.995
======  ===============  ==============  ================  ================

The PRBS7 runs at 100 mVppd below used the base run's codes at each corner
and the same cells. Both starts gave no bit errors in 254 bits.

======  ==================  ==================  =================
Corner  Eye from zero, mV   Eye settled, mV     Energy settled,
                                                pJ/bit
======  ==================  ==================  =================
tt      208.7               173.6               0.571
ss      179.8               149.0               0.511
ff      198.0               170.9               0.652
======  ==================  ==================  =================

Run time
--------

The operating point of the front end and the list of nodes take 6 to 20 s of
CPU for each run, and the run's own operating point about 7 s more. The PRBS7
transient took 753 s from the operating point against 665 s from zero at tt,
and 647 s against 652 s at ss. At ff it took 1357 s against 670 s. The AGC DAC
is the cause. From the operating point its leakage-held nodes, such as the
eight shared select-line nodes at 0.030 V, start where they would rest, and
Newton then needs about nine iterations a time point instead of four. From
zero those nodes start near 0.18 V and are still decaying through the run. A
0.5 ns run of the front end alone at ff took 1718 iterations with the DAC, 330
with ``vc1`` and ``vc2`` held by sources in its place, and 1048 with a 10 Mohm
leak on each select-line node. This is open.
