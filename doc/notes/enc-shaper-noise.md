# Shaper noise sets the ENC

## Symptom

The enc bench (scripts/enc.tcl through signoff, schematic, tt, quadrature code 13) gave
1326 e- with the first transconductors (triode inputs 4 um long, V_DS 0.22 V), against the
specification's 400 e-. The csa alone was about 280 e- of it.

## Cause

Every shaper cell makes noise in proportion to its current, not to its g_m. A triode cell
carries I = g (V_ov - V_DS/2), and V_ov must stay above V_DS plus the 0.62 V that a node swings
at 50 fC with its offset, so I/g is about 1 V. Three sources then add at each node, in about
equal parts: the triode channel (4kT g V_ov/V_DS), the PMOS source (4kT (2/3) 2I/V_ov,p, with
V_ov,p below 0.45 V because the node must swing to within 0.5 V of a 3.0 V supply), and the
A_V loop, whose input noise reaches the output through the triode output conductance, 4.5
times g_m at V_DS = 0.22 V. The noise spectra of that run put 95 % of the output noise power
in cr, biq1 and biq2, led by the A_V devices, their 2 uA sinks and the PMOS sources.

## Attempts

| Run (enc, tt, schematic) | Change | ENC |
|---|---|---|
| 1 | first transconductors, 4 um inputs, V_DS 0.22 V | 1326 e- |
| 2 | 8 um inputs, so the servo doubles V_DS to 0.45 V: the triode term and the A_V gain halve | 871 e- |

After run 2 the csa gives 242 e- (input device) and 162 e- (feedback, load and sink), the
leakage 34 e-, and everything after the csa 820 e-, led by the PMOS sources of the cr load and
of biq1 (6 % and 3 % of the noise power each).

## Analysis of what is left

At fixed swing, a shaper cell's noise power per unit of g_m is fixed, so the shaper's share of
the ENC falls only as the square root of its current and capacitance. Bringing the part after
the csa from 820 to about 280 e- would take about 8.5 times the shaper current, some 2.5 mA,
which breaks the specification's 6 mW. More gain ahead of the shaper (a larger s2d gain or a
smaller csa feedback capacitor) lowers the shaper's share in proportion, but the csa output
rests 0.6 V below vdd and the cr node already swings 0.5 V at 50 fC, so the headroom at 3.0 V
does not allow more than about 1.3 times. The row stays open with 871 e- at tt.
