VGA output common mode off at the slow and fast corners
=======================================================

The first vga1 and vga2 had plain resistor loads on the constant-gm tail currents. In the characterisation deck of the pads, vga1, vga2 and ctle at a fixed ``vc``, the output common mode was 0.43 V at ss and 0.56 V at ff, outside the 0.45 to 0.55 V window. Because vga2 takes vga1's output as its input, its source node also moved by 60 mV between ss and ff, so the agc_dac replica (which copies vga1's source node from ``vcm``) no longer matched vga2 and the gain law of vga2 shifted by the same amount in ``vc``.

The cause is that a constant-gm current does not follow 1/R, so the I·R drop on the load grows by about 17% at ss and shrinks by 15% at ff, while the supply moves the other way. The fix adds a common-mode loop to each stage. A small pair compares the output common mode with the input common mode, and two PMOS devices feed the loads with the difference, so every stage sits at the pads' ``vcm``. The loads now carry about two thirds of the tail current at tt. The same deck then gave 0.499/0.498 V at tt, 0.491/0.484 V at ss and 0.503/0.505 V at ff.
