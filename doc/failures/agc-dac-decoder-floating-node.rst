DAC decoder operating point fails at ff
=======================================

The first agc_dac built each one-hot select line as a NOR2 with two PMOS in series. At ff (-40 C) the operating point of a deck with the DAC alone, and of the ``vga_gain`` deck, did not converge: gmin stepping, source stepping and the transient operating point all failed. A deck with only the first eight select lines converged, and one with sixteen did not.

On every line whose two inputs are both high, the node between the two series PMOS is isolated by two off devices. At -40 C their leakage is so small that the node has no usable conductance, and the OSDI devices add no gmin of their own. The fix shares the upper PMOS among the eight lines of a group. In every group exactly one lower PMOS is on at any code, so each shared node is always joined to a driven select line. The stack nodes of the NAND3 predecoders, which float in the same way when all three devices are off, each get a 10 Mohm leak to ``vss``. The DAC alone then converged at ff on codes 0 to 45, where that test reached its time limit.

The whole ``vga_gain`` chain at ff still failed on some codes (2, 21 and 23) when all codes ran in one deck, whether the code sources were changed with ``alter`` or with ``alterparam`` and ``reset``, and with or without ``.option noopiter``. The same codes converged in a deck of their own with ``.option rshunt=1e12``, which moves the wipers by about 1 uV. The gain bench now runs each code as its own deck with that option. Code 2 still finds no operating point at ff in that form, so this failure is open at ff and the ff gain table is not complete.
