Channel ladder fitted on magnitude alone
========================================

The first channel ladder was fitted to the model's insertion loss in dB only, with a free pole and zero for each section, and its delay was taken from the weighted phase slope afterwards. The generator's own check, the FFT pulse of the fitted response against the FFT pulse of the RLGC model, gave errors of 2.3 to 5.3% of the peak for 6 to 14 sections. The fit also settled in poor local minima, with sections merged on top of each other and up to 9 dB of error below 40 GHz. No SPICE deck was run on those ladders, and the model has no corner dependence.

The cause is that the pulse depends on the phase as much as on the magnitude, and a magnitude error above the band moves the in-band phase. The fix bounds each section's step to 40 dB, adds plain poles for the roll-off, and refines the magnitude fit with a complex fit weighted by the launched pulse's spectrum, with the delay as a free parameter. Five shelves and four poles then give 0.16% in the generator's check and 0.18% in the ``channel_pulse`` deck at the tt, ss and ff corners.
