Layout fault that stopped the flow
==================================

To catch the layout fault in minutes, the first short fault typed the core
utilisation as 450 in place of 45. The flow bench ran the patched copy to
global placement, which stopped on a utilisation of 524% after 44 CPU
seconds, and the bench exited with status 1. A run of ``signoff`` on a
scratch configuration with one bench and two planted faults showed that a
fault whose bench exits non-zero is not counted as caught ("no item went
from pass to fail"), however early it stops.

The fix keeps the fault a measured figure. The ``place`` bench runs the stock
flow only to placement and times the placed design at the slow and fast
corners with wires estimated from placement, so the original fault, the OCV
derate set on cell delays only, reads a derate of 0% at placement (row
``place_derate``) in about 2.5 CPU minutes, where the whole flow took about
21.
