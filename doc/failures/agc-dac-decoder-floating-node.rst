DAC decoder operating point fails at ff
=======================================

The first agc_dac built each one-hot select line as a NOR2 with two PMOS in series. At ff (-40 C) the operating point of a deck with the DAC alone, and of the ``vga_gain`` deck, did not converge: gmin stepping, source stepping and the transient operating point all failed. A deck with only the first eight select lines converged, and one with sixteen did not.

On every line whose two inputs are both high, the node between the two series PMOS is isolated by two off devices. At -40 C their leakage is so small that the node has no usable conductance, and the OSDI devices add no gmin of their own. The fix shares the upper PMOS among the eight lines of a group. In every group exactly one lower PMOS is on at any code, so each shared node is always joined to a driven select line. The deck with the DAC alone then converged at ff in one operating point.
