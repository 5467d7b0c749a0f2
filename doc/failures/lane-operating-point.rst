Lane operating point
====================

The first transistor lane deck started with an operating point. At tt the
solver ran through dynamic gmin stepping, true gmin stepping and source
stepping for 100 s and ended with every node at NaN, and the transient then
stopped with "Timestep too small" on the pad nodes. The flip-flops, SR latches
and dividers have no unique DC solution, so the Newton iterations wander
between their states.

The lane deck now starts from zero with ``uic`` and ramps the supply and the
termination common mode over 200 ps, so each storage element falls into a
state of its own during the ramp. The first compared bit arrives several
nanoseconds later. The block decks and the lane's AC deck still use an
operating point, with the clock held static, which converges.
