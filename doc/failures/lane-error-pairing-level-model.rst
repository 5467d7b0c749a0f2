Error pairing at ff met the level model's error
===============================================

With the trim DAC on the summers and the training that now starts with the
offset calibration, the lane at ff trained the error level to code 12, and
the ``err_pairing`` row read 1 disagreeing sample of 23 (``signoff sim`` of
the lane at ff on commit 268dbcd). That sample sat 10.4 mV below the modelled
level at the slicer's instant, just outside the check's 10 mV margin, while
the error slicer said "above". The samples around it showed the slicer's own
threshold at code 12 several millivolts below the model's. The model takes
the threshold measured at code 0 and at the probe code and follows the DAC's
ladder between them, and at ff the threshold step needed a widened staircase
at code 0. The pairing itself was right: a sample paired with the wrong bit
is a whole clock period off and disagrees at any level.

The check now takes, beside the aperture within 20 ps, the threshold within
20 mV of the modelled level that agrees best, and prints how far it moved it
(``err_level_shift_mv``). On the same waveforms it finds no disagreeing
sample with the threshold 1 mV below the model. A modelled level 40 mV off
still leaves disagreeing samples in the unit test, as does the inverted
``err`` and the pairing one period off.
