PRBS checker counting before training
=====================================

Seen
   In the logic bench's reset case, STATUS read 0x8000 after reset, before
   any start. Bit 15 said that the PRBS7 checker was counting.

Cause
   The checker ran from reset on whatever the lane delivered. The idle lane
   of the bench sends zeros, which satisfy the PRBS7 rule, so the checker
   seeded and began to count before training had asked for it.

Fix
   The sequencer holds the checker cleared while it is idle, as it already
   did in its RESET state. STATUS now reads 0 after reset. The first cut also
   waited for one error-free word before counting, which only delayed a
   garbled lane's failure into a time-out. The checker now seeds from its
   first word and counts from the next, so a garbled lane fails on errors.
