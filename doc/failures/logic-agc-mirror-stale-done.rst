Tracking mirror started before training
=======================================

Seen
   The tracking segments of case (h) differ from ``agcloop`` by one
   decision, early in one segment and late in the next. The RTL's
   integrator had neither ``run`` nor ``track`` set when the bench released
   the forced AGC code.

Cause
   Each segment starts a new training after the previous one ended in DONE
   or FAIL. The ``done`` and ``fail`` outputs are registered and stay high
   for a few word clocks after the start, so the bench's wait for the end of
   training returned at once, and the code was released while the sequencer
   was still in its TAP or PRBS step. Tracking began at whatever decision
   the training happened to end on.

Fix
   After a start the bench waits for ``done`` and ``fail`` to drop before it
   waits for the end of training, and the segment checks that the sequencer
   is in DONE when it releases the code. Every segment now matches the
   mirror code by code.
