Input attenuator
================

The plan's input attenuator (architecture, "Input attenuator") splits each
side's 50 ohm termination at a tap, and a PMOS pass device on each side
passes either the pad or the tap to ``vga1``'s gates. The integrator treats a
change of setting as one decision: a step down at direct code C_IN goes to
code C_IN + N attenuated, and a step up at attenuated code C_OUT goes to code
C_OUT - N direct. This note records why the tap ratio, N, C_IN, C_OUT and the
pass devices are what they are, and what the first choice got wrong.

Seen
   Review finding A1 expected the setting change to be a gain step of 1.1 to
   1.3 dB at ff, because 25 codes of the law span 7.9 to 8.8 dB over the
   corners and crossings while the attenuation is a fixed resistor ratio. A
   first choice of N = 15, C_IN = 30, C_OUT = 63 and a 27.5 ohm tap (5.19 dB)
   met ``agc_setting_step`` at every crossing of the ``law`` bench but one:
   0.405 dB at ss with resistors 20% low, on the change up from code 63
   (``signoff sim signoff/lane.toml law`` at tt, ss and ff on the working
   tree ahead of this note's commit, schematic).

Cause
   Each change moves the gain by the law's span over N codes less the
   attenuation. Both changes must move it by 0 to 0.35 dB in the direction
   of their decision, so every span at both change codes, at every corner
   and crossing, must lie in one window [A - 0.35, A] for the one
   attenuation A. The spans spread for two reasons: the law's slope moves
   with supply and temperature (range 20.25 to 21.45 dB over the crossings),
   and the law bows near code 63 at high supply, where its straight-line
   error reaches 0.23 dB. A change at code 63 takes the bow with it.

Fix
   ``python -m rxmeasure.setting search`` searched every C_IN and C_OUT for
   each N with at least 13 codes of small-signal hysteresis (finding A2), over
   the 18 direct laws of those ``law`` runs (with the pass devices) and the
   laws of the lane bench at tt, ss and ff from the two-core CI run of
   1ce302d (without them; the pass devices lower the law by 0.041 to 0.056
   dB at every code alike, which moves no span). The narrowest windows of
   spans:

   ====  ====  =====  ==================  =========================
   N     C_IN  C_OUT  Spans, dB           Attenuation that meets it
   ====  ====  =====  ==================  =========================
   14    34    61     4.611 to 4.767      4.767 to 4.961 dB
   16    32    61     5.248 to 5.447      5.447 to 5.598 dB
   18    31    62     5.904 to 6.127      6.127 to 6.254 dB
   20    29    62     6.553 to 6.805      6.805 to 6.903 dB
   22    27    62     7.200 to 7.482      7.482 to 7.550 dB
   24    25    62     7.845 to 8.160      8.160 to 8.195 dB
   26    24    63     8.500 to 8.843      8.843 to 8.850 dB
   ====  ====  =====  ==================  =========================

   A larger N keeps the VGAs' input smaller at the top of the launch range
   (about 560 mVppd at the pads times the tap ratio) but narrows the window.
   N = 20 with C_IN = 29 and C_OUT = 62 leaves a window of 0.098 dB, and a
   22.7 ohm tap (6.86 dB, 0.454) sits inside it: each change moves the gain
   by 0.05 to 0.31 dB at every corner and crossing, and the VGAs see at most
   about 254 mVppd at a 630 mVppd launch, against about 220 mVppd in the plan
   at N = 25, whose window would be 0.01 dB wide. The attenuated setting's
   gain measured 0.005 dB above the tap ratio at every crossing, and the
   table with the ratio predicted each change within 0.001 dB. C_OUT stays
   below 63 because the law's bow there would widen every window.

   Measured with this choice (``signoff sim``, schematic, on the working tree
   of this note's commit): the ``blocks`` bench gave changes of 0.167, 0.082
   and 0.219 dB at tt, ss and ff, and the ``law`` bench 0.078 to 0.310 dB at
   the 18 crossings (the six of tt on commit 3ad4aef, which has the same
   circuits and benches), every change in the direction of its decision.

   The pass devices have 96 fins: the selected path into ``vga1``'s gates
   reached 23.4 GHz at tt with 96 fins and 25.5 GHz with 160 (short AC decks
   of the chain at code 31, with a 23 ohm tap), but 160 fins brought the pad
   to 175.5 fF a side against 150 fF with its clamps (``blocks`` at tt). Their
   junctions and overlaps add more than the plan's 4 to 5 fF for 100 fins.
   With 96 fins the ``blocks`` bench gave pads of 165.3, 176.2 and 155.0 fF
   at tt, ss and ff in the direct setting and paths of 23.1, 17.7 and
   29.0 GHz, so at ss the path misses the plan's 20 GHz (``signoff/pending``,
   item ``pad_term_budget``). The pole is the pass device's resistance into
   vga1's input pair of 720 fins, so a wider device adds pad capacitance as
   fast as it adds bandwidth; a smaller vga1 input pair, or the attenuator
   placed behind a first stage, would move it. The lane (``signoff sim``
   on commit 3ad4aef, whose circuits and benches are those of the
   attenuator's commit) carried 254 and 127 PRBS7 bits without error at tt,
   ss and ff in the direct setting, with eyes at 100 mVppd of 191.0, 164.7
   and 189.9 mV at the summer (194.0, 170.3 and 193.7 mV in the two-core CI
   run of d6043f6), and every lane row but ``agc_regulates_630`` met.
   The complement of the setting for the tap's devices is made in
   ``pad_term`` by one small inverter, because the lane top holds only leaf
   blocks, so ``pad_term``'s ports are the plan's without ``attenb``.

Left
   The logic does not change the setting yet, so the lane runs in the direct
   setting and ``agc_regulates_630`` still misses. The integrator's setting
   bit, its registers and the logic cases, the model's attenuation and the
   amplitude-step test, and the AGC DAC's copy (finding L13) are the next
   parts. If the law's bow or its slope spread grows, a smaller N keeps the
   change within one step at the cost of a larger input to the VGAs; an
   attenuation that tracked the law (a divider of devices biased from the
   VGAs' own replica) would remove the spread itself.
