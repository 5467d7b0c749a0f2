Detector threshold pulled down by the comparator's kick
=======================================================

Seen
   In the strobe bench at tt and AGC code 48, the detector comparator said
   "too large" at the strobes of 40 and 72 ns, while ``vdet`` sat at 0.4386
   and 0.4374 V, 3 to 4 mV below the threshold of 0.4417 V.

Cause
   The bench fed ``vref`` through 1 kohm, and only the comparator's input
   pair loaded it. The rising strobe couples the tail's edge into both gates
   of the 192-fin pair. On ``vdet`` the detector's own 0.28 pF output
   capacitor held that kick to 12 mV, but ``vref`` fell by 94 mV (to
   0.348 V), so the comparator compared ``vdet`` with a threshold far below
   its set value.

Fix
   The strobe bench's deck (``strobe_frontend.sp``) decouples ``vref`` with
   0.3 pF (scaled by ``cscale``), the size of the detector's output
   capacitor, so the kick moves both inputs alike. Both strobes at code 48
   then said "too small".

   The ``pdet`` step's strobe deck (``frontend_pdet_strobe.sp``) keeps
   ``vref`` behind 1 kohm alone. Its figures read ``vdet`` before each strobe
   and never use the decisions, and with the capacitor its ff run stopped
   with "timestep too small" at the strobe of 424 ns (see "Strobe bench
   stopped at a strobe edge"). The lane's deck (``lane_prbs.sp``) feeds
   ``vref`` the same way and does not read ``agcdec`` either.
