CTLE peaking short of 8 dB
==========================

The first ``ctle`` had 300 ohm and 200 fF between the sources of its split-tail pair, 200 ohm loads and 0.92 mA a side. A development deck at tt, with the constant-gm bias and 60 fF a side standing in for the two summers, gave a DC gain of -0.5 dB and 3.6 dB at 6.25 GHz, only 4.2 dB of peaking against the 8 dB the equalizer needs.

The degeneration set the ratio of high- to low-frequency gain to 1 + gm·R/2, about 2.5, and the zero at 2.6 GHz left much of that ratio above 6.25 GHz. The degeneration is now 500 ohm with 280 fF (zero near 1.1 GHz), and the tails were widened to 216 fins to reach 1 mA a side. The ``frontend_ctle`` deck, with the real summers and slicers as load, gives 8.5 dB of peaking over a DC gain of -2.8 dB at tt, and 7.8 and 8.2 dB at ss and ff.

The design note "Crossed corners" gives the later sizes, which hold the gain at DC to a ratio of resistors over the passive spread.
