Offset search in noise
======================

Seen
   The search's own rule puts its result within one step of the flip point
   for a noiseless input. With the noise of the committed models (3.8 to
   4.5 mV rms at the summer output, against a trim step of about 1 mV), a
   NumPy model of the same search over 4,000 random offsets at 4.46 mV left
   20% of the results more than one step from the flip point with a window
   of 15 words, and 26% with 8 words.

Cause
   Each step takes a majority of 8 decisions a word over the window. In
   noise of sigma rms, that majority changes at a residual of about
   1.25 sigma / sqrt(n) rms, 0.51 mV for 120 decisions at 4.46 mV. A step
   whose trial code lies within that of the flip point can go either way,
   and the steps after it cannot undo it.

Fix
   The window resets to its largest value, 15 words, which costs 177 ns over
   the six steps. The logic bench checks the search twice: without noise,
   every code within one step of its flip point, and with the model's
   noise, within one step plus three times that spread (2.6 codes at tt).
   A larger window needs a wider ``window`` port on ``offset_cal``.
