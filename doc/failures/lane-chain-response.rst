Lane chain response
===================

The lane bench first took the chain's response from an AC analysis, from the
transmitter's source through the channel to the even summer. At ff with the
AGC code that the 100 mVppd launch needs, the operating point failed in every
stepping method and left every node at NaN, although the same deck converged
at code 0 and at tt and ss. An operating point of the analog chain alone
converged, so the fault was not in one block but in how near the solver's
starting point lay to a solution.

The bench now sends one lone bit through the transistor chain in a transient
that starts from zero with ``uic``, as the lane run does, and takes the
cursors and the sampling phase from that pulse. The first version of this
run held the source at the zeros' level from the start. The channel's
low-frequency shelves then moved the summer's level by 20 mV over the next
8 ns at ff, which read as a 6 mV error in the first post-cursor. The source
now rests at zero difference before the bit, so nothing settles behind it.
