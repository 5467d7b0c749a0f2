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
singular-matrix warnings at switches of the AGC DAC. No fix is made yet; it
stands in the pending list as ``wire_load_ff_630``.
