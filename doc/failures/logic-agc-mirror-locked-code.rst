AGC mirror ended on the code before the lock
============================================

Seen
   Case (h) of the logic bench fed the same 32 decisions to the RTL and to
   ``agcloop.acquire``. The last code differed, 52 in the mirror and 51 in
   the RTL.

Cause
   The RTL's sequencer loads the rounded mean into the integrator two clocks
   after the decision that locks, well before the next strobe. The mirror
   loaded it into its integrator too, but returned the code sequence as it
   stood before the load.

Fix
   ``acquire`` now ends the sequence with the locked code. The case compares
   every code, the number of decisions and the outcome for a lock, the top
   rail, the gain floor and a time-out, for a lock on the mean of the 16
   decisions after the window and for a time-out while that mean runs. It
   also compares every code and the fast-mode flag of the tracking rule, on
   a fixed pattern and on two closed loops with the model, and all agree.
