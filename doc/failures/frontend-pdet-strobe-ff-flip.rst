Detector decisions flip two codes above the trained code at ff
===============================================================

Seen
   The strobe bench at 100 mVppd launch, three decisions a code at evenly
   spread phases of the pattern, gave these counts of "too large" and these
   margins (mean of ``vdet`` at the strobes less ``vref``):

   ======  =============  ==================  ==============================
   Corner  Trained code   Code: too large,    Majority flips at
                          margin in mV
   ======  =============  ==================  ==============================
   tt      49             48: 0 of 3, -4.98;  50, one code above
                          50: 3 of 3, +2.74
   ss      62             61: 0 of 3, -2.09;  62 or 63, at most one code
                          63: 3 of 3, +2.02
   ff      45             44: 0 of 3, -14.18; 47, two codes above
                          45: 0 of 3, -8.26;
                          46: 1 of 3, -2.07;
                          47: 2 of 3, +4.39
   ======  =============  ==================  ==============================

   At ff the row ``agc_flip`` (at most one code) is missed by one code.

Cause
   Interpolated on the margins, the transistor front end balances at codes
   49.3, 62.0 and 46.3 at tt, ss and ff, against the model's balance codes
   of 48.8, 61.4 and 45.55 that the logic trained on. The transistors need
   0.5 to 0.8 codes more gain than the model at every corner. At tt and ss
   the trained code lies above the model's balance (49 and 62), so the
   offset stays inside one code. At ff the logic locked at 45, below the
   model's 45.55, and the offset adds to that. The ripple at ff (1.27 codes)
   also leaves code 46, 0.3 codes under the threshold, with one phase in
   three saying "too large", and code 47 with one phase in three saying
   "too small". Where the model's 0.5 to 0.8 codes come from is not found
   yet. The detector's threshold comes from the ``pdet`` step, which drives
   the detector straight from the channel, while in the lane it sits behind
   both VGAs and shares their output with the CTLE.

Fix
   None yet. The row stands in the pending list at ff.
