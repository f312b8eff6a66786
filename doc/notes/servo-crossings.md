# g_m servo at the crossings

## Symptom

`make crossings` (signoff sim of sweeps/crossings.toml, schematic) ran the servo_loop bench at
four crossings of the specification's ranges. At ff devices with 3.0 V and 85 C, and at ff
devices with worst-case passives at 3.6 V and -40 C, the servo's phase margin was 114.6 and 92.5
degrees. At ss devices with best-case passives (3.0 V, 85 C) the servo's loop gain at 100 Hz was
-0.08 dB with vtune at 1.45 V, so the .ac found no crossover and the servo does not regulate.
At ss devices with 3.6 V and -40 C ngspice found no operating point within 30 minutes (source
stepping failed, then the transient operating point ran out of time).

## Cause

At ss_bcs the servo must reach g_m = 1/R with the least k' of the process and the lowest rppd
of the passives, so the V_DS that it needs is the largest of any corner. vtune at 1.45 V against
1.31 V at ss_hot suggests that the V_DS drive has reached the end of its range there and the
loop has lost its gain. This has not yet been confirmed by a run that probes the follower and
the sense cell. The cause of the ss_cold_3v6 hang is not known.

## Fix

None yet. Both cases stand in signoff/pending as crossing_servo.
