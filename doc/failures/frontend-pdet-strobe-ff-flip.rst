Detector decisions flip two codes above the trained code at ff
===============================================================

Seen
----

The strobe bench runs the transistor front end at 100 mVppd launch, one code
below and one code above the code that the logic trained on the model, and
takes three decisions a code at evenly spread phases of the PRBS7 pattern.
The row ``agc_flip`` asks that the majority decision flips within one code of
the trained code. The margin is the mean of ``vdet`` at the strobes less
``vref``.

On the circuits before the replica-servo AGC DAC (d1ee5d0), through a
development driver outside the lane bench, the bench gave these counts:

======  =============  ===================  ==============================
Corner  Trained code   Code: too large,     Majority flips at
                       margin in mV
======  =============  ===================  ==============================
tt      49             48: 0 of 3, -4.98;   50, one code above
                       50: 3 of 3, +2.74
ss      62             61: 0 of 3, -2.09;   62 or 63, at most one code
                       63: 3 of 3, +2.02
ff      45             44: 0 of 3, -14.18;  47, two codes above
                       45: 0 of 3, -8.26;
                       46: 1 of 3, -2.07;
                       47: 2 of 3, +4.39
======  =============  ===================  ==============================

At ff the row was missed by one code.

Cause
-----

Interpolated on the margins, the transistor front end balanced at codes
49.3, 62.0 and 46.3 at tt, ss and ff, against the model's balance codes of
48.8, 61.4 and 45.55 that the logic trained on. The transistors needed 0.5
to 0.8 codes more gain than the model at every corner. At tt and ss the
trained code lay above the model's balance, so the offset stayed inside one
code. At ff the logic locked at 45, below the model's 45.55, and the offset
added to that. The ripple at ff (1.27 codes then) also left code 46, 0.3
codes under the threshold, with one phase in three saying "too large".

Fix
---

No change to the detector or to the model's threshold was needed. On the
replica-servo DAC the transistors balance 0.1 to 0.4 codes above the model,
and the flip lies one code from the trained code at tt, ss and ff. Which
property of the old DAC moved the front end's gain away from the gain law in
the strobe deck was not traced.

The lane bench now runs the check in its step ``prbs``, beside the two
PRBS7 runs, at the code trained at 100 mVppd, and prints ``agc_flip_codes``
with the counts and margins. The figures below come from transistor runs of
the strobe check of commit 5aaf2ba at tt and ff and of f71de5b at ss, which
run the same decks. Each run simulates the front end for 1203, 1378 and 1090
bits of PRBS7 at tt, ss and ff. The front end's balance is the code where
the two margins, interpolated, cross zero.

======  =======  =======  ==================  ==================  =====  =========
Corner  Model    Trained  Code below:         Code above:         Flip   Front end
        balance  code     too large, margin   too large, margin   codes  balance
======  =======  =======  ==================  ==================  =====  =========
tt      49.51    50       49: 0 of 3, -2.84   51: 3 of 3, +5.04   1      49.72
ss      46.83    47       46: 0 of 3, -2.67   48: 3 of 3, +1.73   1      47.21
ff      52.98    53       52: 0 of 3, -6.15   54: 2 of 3, +5.26   1      53.08
======  =======  =======  ==================  ==================  =====  =========

The ff row comes from ``signoff sim signoff/lane.toml lane --corner ff``,
which took 48 minutes of wall time with the check, and met every one of its
rows. The tt and ss rows come from a development driver outside the
repository that runs the blocks steps the model needs, the training and the
check, through ``signoff sim`` on the same cells. The two strobe runs took
549 and 567 s of CPU at ff, 619 and 615 s at tt and 686 and 688 s at ss,
on a loaded machine.

Note that at ff code 54 said "too large" at two phases of three, with a
margin of 5.26 mV against a ripple of 8.49 mV peak to peak (1.41 codes), so
the row holds there with little room. The sweep of ``make strobe_sweep``,
16 decisions every 32 ns at the trained code and three codes either side,
was not run.
