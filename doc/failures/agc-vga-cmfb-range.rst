VGA common-mode loop out of range at ss
=======================================

With the first common-mode loop (84 and 70 fin injection devices, 4 fin comparison pair), the characterisation deck at ss left vga1's output at 0.469 V and vga2's at 0.459 V. The injection gate had fallen to 0.236 V, which is as low as the comparison pair's source node allows, so the loop had run out of range.

At ss the injection devices must carry about half of the tail current, and they could not reach it from the available gate drive. The fix doubles the injection devices (168 and 140 fins), so they carry the same current at a higher gate voltage, and halves the comparison pair (2 fins), so its source node sits lower. The gate then sits at 0.38 V at tt and 0.31 V at ss, and the outputs at 0.491 and 0.484 V at ss.
