Strobe bench stopped at a strobe edge and cost 50 CPU minutes a code
=====================================================================

Seen
   The strobe bench ran the transistor front end (channel, pads, both VGAs
   with the AGC DAC, the CTLE and summers as load, the detector and its
   comparator) for 16 decisions after 70 ns, 554.5 ns a code. At tt the run
   at code 46 took 3046 s of CPU, and the run at code 48 was reported to stop
   with "timestep too small" at 72 ns, trouble with node ``xbias.vbn``.

Cause of the stop
   The reported stop did not come back. A copy of that code-48 deck run to
   90 ns on the same cells, and runs at 8 and 16 ps step limits with and
   without the threshold's capacitor, all finished. The same message did
   come from a reduced ff deck of one bias generator, one detector and one
   comparator. With gear at the 8 ps limit, Newton failed at the first
   rising strobe (8.036 to 8.043 ns) in 5 of 16 runs that differed only in
   the threshold's capacitor (0.291 to 0.306 pF). After the first rejected
   step every smaller one failed too, down to 1e-23 s, and ngspice named
   ``vbn`` of the bias generator, although no node there moved by more than a
   few nV. The comparator resolves within about 20 ps of its clock edge,
   which an 8 ps step from the gear predictor does not follow. The failure
   is numerical, not a fault of ``bias_cgm`` or ``pdet``: which run failed
   depended on changes that do not matter to the circuit.

   The ``pdet`` step's own strobe deck at ff, with its threshold decoupled
   by 0.3 pF, stopped the same way at the strobe of 424 ns (424.04 ns), and
   without that capacitor it runs to its end.

   A development deck without the summers stopped with the same node named
   at its initial time point. There the summers' output nets kept only their
   wire capacitors, with no DC path, so its operating point was singular.

Cause of the cost
   The AGC DAC's 649 devices take about six sevenths of the CPU time. At tt
   the deck costs about 4 s of CPU a simulated nanosecond at the 8 ps limit
   (about 2.8 Newton iterations a time point), against 0.6 s in a diagnostic
   run with ``vc1`` and ``vc2`` held by sources. The 16 decisions were most
   of the cost, and 70 ns went on settling. From a transmitter that started
   at its first bit, ``vdet`` overshot to 0.486 V at 18 ns and settled after
   about 48 ns at tt, because the AC coupling and the channel started from a
   DC level that the pattern then left.

Fix
   The strobe's source is a PWL with colinear points every 4 ps for 200 ps
   after each edge, so the time step is small only while the comparator
   resolves. In the reduced ff deck that gave 0 failures in 16 runs, as did
   a 4 ps limit everywhere or the trapezoidal method, and rshunt of 1e12
   left 3 in 16. A reduced ff deck of nine detectors and comparators on two
   generators failed at a strobe in 8 of 8 runs before, and in none after,
   though 4 of its 8 runs still stopped at 73 ps, before any strobe. With
   the same source the ``pdet`` step's strobe deck at ff, capacitor and all,
   ran to its end with the threshold and ripple of the committed deck
   (0.4900 V and 8.49 mV over 12 strobes). The 8 ps limit of the ``pdet``
   step stays. At 16 ps ``vdet`` read 0.3 mV high at tt, and one decision
   came out "too large" with ``vdet`` 4 mV below the threshold.

   The transmitter starts at its common level, so the channel and the AC
   coupling start where the pattern's mean leaves them, and a short run of
   the detector alone at 200 mVppd (``strobe_precharge.sp``, 7 to 11 s)
   gives its filter nodes their start through ``.ic``. The first strobe
   follows after 1.3 times the ``pdet`` step's settling (26, 41 and 17 ns at
   tt, ss and ff). Three decisions follow, 3 1/3 pattern periods (33.9 ns)
   apart, so that they fall at evenly spread phases of the PRBS7 pattern as
   the logic's strobes do over many decisions. The two runs, one code either
   side of the trained code, go side by side and took 391 and 394 s of CPU at
   tt, 510 and 516 s at ss and 427 and 442 s at ff.

   Three decisions suffice where a code lies more than half the pattern
   ripple from the threshold, because then every phase gives the same
   decision. The ``pdet`` step measures that ripple at 0.32, 0.09 and 1.27
   codes at tt, ss and ff, and the bench prints each code's margin (the mean
   of ``vdet`` at its strobes less ``vref``). At ff a code within 0.64 codes
   of the threshold can go either way with the phases, and there the three
   decisions are an estimate.
