# Model small-signal run with two sources

## Symptom

The first small-signal run of the model bench put an AC current into a copy of the cr's 1/g_m
load on the channel's bias lines, in the same .ac as the test pulse source. The csa then read
2.3 V per volt of test source at 100 kHz instead of about 0.35, and the s2d gain came out above
100.

## Cause

Every source of one .ac acts at once. The 1 A into the load's 127 kohm drove vp, vn and vtune
through the load's gates and the A_V source, and so every cell of the channel.

## Fix

The load's source is 0 in the channel's .ac. After it, the test source is set to 0 and the
load's to 1 by alter, and a one-point .ac at 100 kHz gives the load's impedance alone.
