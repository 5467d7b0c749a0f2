Error slicer x nodes not reset
==============================

Seen
   In ``clocked_threshold.sp`` at tt, the decisions on the rising staircase
   alternated (1, 0, 1, 0) over a range of about 10 mV instead of turning
   from 0 to 1 once.

Cause
   Each x node of the error slicer carries two input devices of 192 fins. The
   6-fin reset devices charged those nodes to only 0.58 to 0.60 V by the next
   rising edge, and the node of the side that had won was lower. The last
   decision therefore pushed the next one the other way.

Fix
   The x-node reset devices are 24 fins in ``error_slicer`` and 12 fins in
   ``slicer`` (6 before). The x nodes now start each evaluation within 2 mV
   of each other and of the supply.
