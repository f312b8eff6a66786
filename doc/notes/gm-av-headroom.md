# Transconductor A_V without drain-source margin

## Symptom

In the first cut the one-transistor amplifier A_V (xm4 of cells/gm.spice) drove the cascode
gate directly. At tt it had 0.10 V from source to drain, so it sat in triode with a gain near 1,
and V_DS of the triode inputs was 0.219 V in biq2's input cell, 0.229 V in its integrator and
0.240 V in the cr load, a 9 % spread of g_m.

## Cause

A_V's source is vtune, one V_SG above x, and the cascode gate is one V_GS above x, so A_V keeps
only the difference of the two thresholds.

## Fixes tried

A PMOS source follower between the A_V drain and a 3 um long cascode (so that its gate stood
1.1 V above x) gave the margin, but the A_V loop oscillated: benches/gm_loop.sp at tt showed x
swinging from 0.12 to 0.32 V, because the follower's 1/g_m into the long cascode's gate put a
second pole next to the loop's crossover.

The cell now keeps a short, wide cascode and places a fixed 1 uA through a 300 kohm rhigh
between the A_V drain and the cascode gate. The gate stands 0.3 V above the drain, so A_V keeps
0.25 to 0.5 V over the corners, and a 24 fF MIM at the drain sets the crossover below the pole at
x. benches/gm_loop.sp (schematic) gives a V_DS spread over the nine cells of one side of 0.01 to
0.03 % and a phase margin of 53.6, 59.0 and 56.2 degrees at ss_cold, tt and ff_cold, with 45 dB
of loop gain at DC and 12 dB at the tone.
