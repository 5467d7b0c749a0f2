Error sample captured too close to its change
=============================================

Seen
   The capture bench (``clocked_capture.sp``) at ss gave a hold margin of
   4.4 ps for the flop that samples the retimed error on ck1g5 (21 ps at
   tt). Every other capture had more than 20 ps.

Cause
   The retimed error changes just after each ck180 rising edge, and ck1g5
   switched 60 ps (tt) to 95 ps (ss) after ck0, which is close to ck180. The
   second toggle was clocked by ck3gb, three gate delays after the first
   toggle's slave node, and ck1g5 came two more stages after its own slave.

Fix
   ck3gb now comes straight off the first toggle's slave node and ck3g is
   made from it, and ck1g5 is one 8-fin stage from the second toggle's
   slave. ck1g5 now switches 43 to 46 ps after ck0 at tt. At ss the error
   capture has 38 ps of hold margin and 97 ps of setup margin, and the
   second demux stage keeps more than 130 ps on each side.
