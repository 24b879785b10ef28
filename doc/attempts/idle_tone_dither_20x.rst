.. ==============================================================================
.. idle_tone_dither_20x.rst : idle tone with twenty times the noise
.. ==============================================================================

Idle tone, third attempt: more dither and a first-order loop
============================================================

The input noise of the tt model was raised twenty times, to 3e-14 V²/Hz
(scripts/model_study.py on the tt log of the model bench). The largest
in-band bin fell to 18.8 dB over the median noise bin, against 15 dB, and
the SNDR at −6 dBFS fell from 64.4 dB to 60.0 dB.

A first-order loop with the tt noise reads 55.8 to 57.5 dB on the same
measure, so the second-order loop is already the better of the two.
