Tree builder crashed on the word clock's gate
=============================================

Seen
   In the first run of ``tclsh flow/flow.tcl`` the clock tree stage
   (``4_1_cts``) stopped with signal 11 in ``checkFanoutPreamble`` during the
   tree builder's characterisation. The SDC defined ``ckw`` on the output of
   the inverter that follows the divider flop's QN, as the flow's known crash
   for a generated clock on a divider's own output requires.

Cause
   The stock CTS script runs ``repair_clock_inverters`` first. It cloned that
   inverter next to each of the 460 registers of the word clock and deleted
   the original, so the pin that defines ``ckw`` no longer existed when the
   tree builder started.

Fix
   ``flow/pre_cts.tcl`` (``PRE_CTS_TCL``) marks the source instance of
   ``ckw`` dont-touch, so the inverter stays in place and the tree is built
   from its output. ``rtl/rx_deser.sv`` was not changed.
