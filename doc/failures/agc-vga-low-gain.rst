VGA gain too low for the top of the window
==========================================

The first vga1 and vga2 used input pairs of 180 and 150 fins with 168 and 200 ohm loads. In the characterisation deck (pads, vga1, vga2 and ctle at a fixed ``vc``, tt) each stage gave at most +4.8 dB at ``vc`` = 0.6 V, while the string cannot reach much above 0.55 V and each stage must give about +5.5 dB at code 63 with some gain in reserve.

The pairs ran at 6.7 uA a fin, where gm/Id is about 10, and the 0.2 V load drop then limits gm·R to about 2. The fix doubles the pairs to 360 and 300 fins (3.3 uA a fin, gm/Id near 14), and the common-mode loop lets the loads carry only two thirds of the tail current, so they grow to 258 and 310 ohm at the same output common mode. Each stage then reaches +7.8 dB at 0.55 V, and the bandwidth loaded by the next stage stays above 16 GHz.
