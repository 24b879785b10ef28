.. ==============================================================================
.. idle_tone_as_built.rst : idle tone of the loop as built
.. ==============================================================================

Idle tone, first attempt: the loop as built
===========================================

The model bench at tt (signoff sim signoff/kpath.toml model --corner tt),
with an input noise of 1.44e-15 V²/Hz, put its largest in-band bin 31.3 dB
over the median noise bin at a DC input of 0.5 %FS, against 15 dB.

scripts/model_study.py on that log, with the blocks of make model-ideal and
the same input noise, gave 29.6 dB and 30.7 dB with seeds 1 and 2. The tone
therefore belongs to the second-order loop itself, not to a block.
