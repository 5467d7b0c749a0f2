Trim DAC stacks slow the offset bench
=====================================

Each weight of the trim DAC was a stack of eight series devices, 61 fins a unit, 49 transistors in all. The stacks held the unit near 5% current mismatch, but the offset bench simulates 100 copies of the DAC with mismatch at every step of the calibration loop, and every BSIM-CMG device costs time at every time point whether it switches or not. One 25-sample calibration step at tt took 45.4 s of CPU against 32.9 s with a 16-device DAC in its place, 38% more.

The 5% was tighter than the offset needs. A Monte Carlo of the calibration's residual with binary weights, a 0.46 mV step and 2.65 mV of untrimmed offset gives a mean plus three sigma of 0.82 mV at 5% unit mismatch, 0.85 mV at 10% and 0.91 mV at 17%, against a limit of 2 mV.

Each weight is now a stack of four devices, 29 transistors in all. The saturated top devices carry most of the mismatch, so the wide ones go on top and the narrow ones below set the current. A 4 ns transient of 20 DAC copies alone took 26.0 s of CPU against 48.7 s for the eight-high stacks.

The first four-high sizes (5, 5, 3 and 3 fins a unit from the top) were set on sweeps that took the ss and ff models at 0.7 V and 25 C. At the corners' own conditions (ss at 0.665 V, 105 C and resistors 20% high, ff at 0.735 V, -40 C and resistors 20% low) the step at the summer input fell to 0.33 mV at ff, so 31 steps covered only 3.9 sigma of the untrimmed offset there. The eight-high stacks gave the same 0.33 mV. The unit is now 7, 6, 4 and 3 fins (about 9% mismatch), and the 63-code sweeps at the corners' own conditions give a step of 0.504, 0.659 and 0.391 mV at tt, ss and ff (4.6 sigma at ff), the largest step error 0.094 of a step, and 0.163, 0.160 and 0.169 mA at full code. The full-code current is over its budget of 0.15 mA at every corner. With a mirror of the summer's diode the step at ff is 0.78 of its value at tt while the current is 1.03 of it, so a step of 0.38 mV at ff costs at least 0.16 mA at full code. A reference that follows the summer's gain over its load resistance, in place of the constant-gm current, would remove that spread.
