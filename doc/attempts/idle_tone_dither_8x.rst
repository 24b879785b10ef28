.. ==============================================================================
.. idle_tone_dither_8x.rst : idle tone with eight times the noise
.. ==============================================================================

Idle tone, second attempt: input noise as dither
================================================

The input noise of the tt model was raised eight times, to 1.2e-14 V²/Hz,
so that it acts as dither (scripts/model_study.py on the tt log of the model
bench). The largest in-band bin fell to 23.2 dB over the median noise bin,
against 15 dB, and the peak SNDR fell from 65.1 dB to 64.0 dB at −2 dBFS.
