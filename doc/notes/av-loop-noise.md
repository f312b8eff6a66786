# A_V loop noise in the transconductor

## Symptom

The enc bench's spectra at tt put 39 % of the noise power of the cr load and of biq1's cells in
their A_V loops (the A_V device xm4, its sink xm5 and the level shift source xm8 of
cells/gm.spice), as much as in their PMOS output sources. The loop was one fixed set of devices
in every cell: A_V 8u/1.5u at 1.3 uA (g_m 16 uS), a 2 uA sink (11 uS) and a 1 uA shift source
(5 uS).

## Cause

The loop holds V_DS of the triode inputs, so its input noise, (g_m4 + g_m5 + g_m8) / g_m4^2 in
units of 4kT, reaches the output through the triode conductance. That conductance grows with the
cell, so the loop's share of a cell's noise grew with its size: 28 % in the cr load (0.14 square
of input), 45 % in biq1's integrator (0.29) and 62 % in biq2's input cell (0.52), in a noise run
of the gm_loop bench's circuit at tt (schematic).

## Fix

The loop is now built of av units, one for every 0.15 square of input (rounded up above a
quarter), so that its noise per unit of triode conductance is the same in every cell and stays
so when a stage is scaled. A unit has A_V 36u/1u in six fingers at about 4.3 uA (g_m 64 uS, near weak
inversion), a 4.5u/4u sink of 5.7 uA and a 1.4 uA shift source. A capacitor across the shift
resistor takes the shift source's noise at high frequency to the drive node, where the loop
suppresses it; without it the shift source alone was 9 % of biq2's integrator, whose output is
the shaper's.

| Noise run of the gm_loop circuit, tt, schematic | A_V loop share of the cell's noise, before | after |
|---|---|---|
| cr load | 28.4 % | 8.2 % |
| biq1 input cell | 47.4 % | 9.2 % |
| biq1 integrator | 44.5 % | 8.3 % |
| biq1 inverting stage | 32.0 % | 9.9 % |
| biq2 input cell | 61.5 % | 8.9 % |
| biq2 integrator | 47.2 % | 9.6 % |

Two tries on the way missed the corners. A 48 um A_V gave a tenth or less with 0.1 V of
source-drain voltage left at ff_hot (16 dB of loop gain), because a device nearer weak inversion
has a smaller V_SG, and the split between the A_V margin and the sink margin moves by about
0.4 V from cold to hot. A 1.5 uA shift current then gave the A_V 0.22 V at ff_hot but left the
sink 0.38 V at ss_cold, and V_DS spread 1.7 %. The final cell keeps a 36 um A_V and a 1.4 uA
shift, and the vn diode of the bias cell is 1u/4u instead of 1u/8u, so that every sink has about
0.1 V less V_DS,sat.

| gm_loop bench, schematic, with the wider vtune follower | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase margin (deg) | 83.0 | 84.9 | 83.8 | 82.6 | 83.8 |
| V_DS spread (%) | 0.08 | 0.25 | 0.07 | 0.14 | 0.22 |
| A_V source-drain margin (V) | 0.38 | 0.67 | 0.29 | 0.46 | 0.15 |
| sink margin (V) | 0.76 | 0.46 | 0.95 | 0.56 | 1.01 |

The loop's units add about 170 uA to the channel at tt, most of it drawn from vtune.

## The bench's phase margin

With the stronger loop, ngspice's unwrapped phase (cph) started a whole turn away at DC, and the
bench printed 431 degrees of phase margin at tt. benches/gm_loop.sp now folds the crossover phase
into one turn before it adds 180 degrees.
