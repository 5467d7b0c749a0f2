Lane run time
=============

With the default sparse solver and a 1 ps step limit, the whole lane ran at
54 s of CPU a simulated nanosecond at tt, so a 31 ns PRBS7 run would have
taken about 28 minutes a corner. Half of that went to the 767 devices of the
AGC DAC's decoder and switch trees, which stand still during the run but are
evaluated at every time point.

KLU in place of the sparse solver and a 4 ps step limit brought it to 19 s a
nanosecond in the same 1 ns test, with the same mean supply current to four
digits. The time step still shrinks at every data and clock edge, which the
local truncation error sets. The lane deck now selects KLU for its transient.
KLU is not used for any ``.noise`` or operating-point analysis.
