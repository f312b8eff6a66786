# g_m servo without loop gain at ss_hot

## Symptom

After the A_V loops were made quiet, the servo_loop bench (schematic) gave 6.1 dB of DC loop gain
at ss_hot, against 30.3 dB with the former transconductors, and 34 to 46 dB at the other corners.

## Cause

Every A_V device takes its current from vtune, which the follower xfollow of the bias cell drives.
The A_V units raised that current from about 30 uA to about 250 uA. The follower, 20u/1u, then
needed about 0.4 V more V_GS, and the servo's error node, one V_GS above vtune, rose until its
PMOS source (xpsense) left saturation on the 3.0 V supply when hot.

## Fix

xfollow is 160u/1u in eight fingers, eight times wider for about eight times the current, so its
V_GS is the one it had before.

| servo_loop bench, schematic | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| loop gain at DC (dB) | 42.7 | 42.4 | 34.1 | 49.0 | 41.2 |
| phase margin (deg) | 105.6 | 93.8 | 106.9 | 95.2 | 105.6 |
