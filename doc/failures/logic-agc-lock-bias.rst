AGC lock below the balance code
===============================

Seen
   Case (e) of the logic bench retrained at 100 mVppd after a reset and
   locked at code 50, while the example model's balance code is 51.39. The
   case asks for the trained code within one code of balance. Training at
   100 mVppd with seeds 1 to 30 through ``benches/logic/train.py`` locked at
   50 five times. Over 400 seeds of ``agcloop.acquire`` the locked code was
   more than one code from balance in 9.0 % of runs at 100 mVppd, 1.5 % at
   150, 1.8 % at 250 and 10.5 % at 400, and never at 630, where the loop
   rails at the gain floor.

Cause
   The lock rule took the first 16-code window whose spread is within
   LOCK_BAND. With a band of 4 that window still holds the last codes of the
   approach, so the rounded mean lags the side the loop came from, by 0.3
   code on average at 100 mVppd. The example model's detector also says
   "too large" with a chance of 0.15 one code below balance and 0.85 one
   code above, so the dither spans about four codes. A LOCK_BAND of 3 took
   the miss to 2.0 % at 100 mVppd but raised it to 4.3 % at 150, so the
   register alone did not close it.

Fix
   A window within LOCK_BAND no longer locks. It starts 16 more decisions
   by the same one-code rule, and the locked code is the rounded mean of
   those 16 codes, ``(sum + 8) >> 4``. The approach has left the window by
   then. The RTL and ``agcloop`` follow the new rule, and case (h) compares
   them code by code. The lock comes 16 decisions (0.51 µs) later, so a
   training at 100 mVppd takes about 3.1 µs.

   ``python3 -m sunward_rx.agcloop lock`` repeats the 400-seed count. The
   old rule's figures are in parentheses.

   ============  ================  ==============  =================
   Launch        More than one     Mean error      Worst error
   (mVppd)       code off (%)      (codes)         (codes)
   ============  ================  ==============  =================
   100           0 (9.0)           +0.05 (-0.31)   +0.61 (-1.39)
   150           3.5 (1.5)         +0.06 (-0.27)   +1.16 (-1.84)
   250           4.0 (1.8)         +0.02 (+0.44)   -1.03 (+1.97)
   400           1.8 (10.5)        +0.04 (+0.42)   +1.57 (+1.57)
   ============  ================  ==============  =================

   The bias is gone, but the count of misses rose at 150 and 250 mVppd.
   There the balance code lies near an integer (38.84 and 23.03), so the
   neighbour of the nearest code on the far side is only just more than one
   code away (40 at 150 mVppd, 22 at 250), and the rounded mean lands on it
   in a few percent of runs. Those runs end 1.03 to 1.16 codes (0.34 to
   0.39 dB) from balance, which is less than the old rule's worst.
