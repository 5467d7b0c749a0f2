Transmitter turned on in the previous WAIT
==========================================

Seen
   In case (j) of the logic bench, the training that follows the offset
   searches failed at step OFFSET with reason ACTIVE 0.23 µs after its
   start, although the bench meant to keep the input quiet until WAIT.

Cause
   Each search of the case stops in WAIT and the next one starts from there.
   The bench's transmitter task looked only for the state WAIT, found the
   one still under way when it was started, and turned the transmitter on
   200 ns later, in the middle of the next OFFSET step. The sequencer was
   right to fail.

Fix
   The transmitter task now waits for OFFSET and then for WAIT, so that it
   always acts on the WAIT of the training that it was started for, as a
   host that follows the state would. The case then ends in DONE.
