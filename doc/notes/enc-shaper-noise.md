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
| 3 | s2d gain 1.95 to 2.45, biq1 input DC gain 2.55 to 1.86, cr bank off plates held at vbank | 742 e- (886 e- at ss_hot) |
| 4 | A_V loop in units, cr at three and biq1 at twice the unit impedance, s2d followers three times | 525 e- (extracted core; 547 at ss_cold, 644 at ss_hot) |

Run 3 is commit 8038283. Its parent, with the csa output follower already in, gave 808 e- at tt
on the same bench, so run 3 takes 66 e- off. The ss_hot figure of the parent was not rerun.

After run 2 the csa gives 242 e- (input device) and 162 e- (feedback, load and sink), the
leakage 34 e-, and everything after the csa 820 e-, led by the PMOS sources of the cr load and
of biq1 (6 % and 3 % of the noise power each).

## Run 3

A cell's noise relative to its signal only falls if its own node carries more signal, and the
node that bounds the cr load and biq1's input cell is the cr node itself. At ss_cold on 3.0 V
vcm is 2.13 V, so a node rests 0.87 V below vdd, and its PMOS source needs 0.27 V. The rising
cr node (p side) had 0.33 V left at the top of a 50 fC pulse, against the 200 mV of the headroom
rule plus a 3 sigma offset of about 25 mV. The falling side has more room, since a triode input
only leaves triode about 0.68 V below vcm. The cr node could therefore take about 1.35 times its
signal. The csa output follower does not change this, because the csa only feeds the s2d.

The old s2d could not deliver more. Its rising output rested at 2.12 V at ss_cold, and at 50 fC
its current source and its ref-side pair device kept only 0.16 and 0.11 V. In the new s2d the
load resistors are 1.28 times longer, and a 5 uA sink on drain_p lets the rising side rest 0.7 V
above vss, while drain_n, which only falls, keeps its whole current. The pair's current swing
is unchanged, so its nonlinearity is too. biq1's input cell is cut by 1.38, which also removes
30 fF from the cr node, so the cr bank reaches 0.69 of the s2d step instead of 0.65 and the cr
load is 6 % smaller to keep the real pole.

While checking the larger swing, the off plates of the cr bank were found to settle where their
junctions leak, 4 mV above vss at ss_cold and 0.42 V at tt in the operating point. A 0.6 V
negative step then turned an off n switch on. Without keepers the new gains added 3.6 % to the
50 fC peak at ss_cold (transient from the operating point, code 8).
Each off plate is now held at vbank by an NMOS keeper, as in the integrator banks. Every unit
then loads the s2d, so its followers run at 15 uA (10 uA more) to keep the output pole near
4 ns.

| Small-signal figure, tt, code 15 (.ac on the enc deck's circuit) | Before | Run 3 |
|---|---|---|
| s2d gain, p and n | 1.942, 1.948 | 2.444, 2.472 |
| cr node against the s2d output, high frequency | 0.654 | 0.692 |
| biq1 DC gain | 2.55 | 1.86 |
| channel gain, product of the three, relative | 1 | 0.977 |

| Margin at the top of a 50 fC pulse, ss_cold, code 8 (transient from the operating point) | Before | Run 3 |
|---|---|---|
| s2d current source of the rising output | 0.16 V | 0.40 V |
| s2d ref-side pair device | 0.11 V | 0.35 V |
| cr load PMOS source, rising cr node (swing 0.28 and 0.36 V) | 0.33 V | 0.25 V |
| biq1 input cell PMOS source, rising node a | 0.25 V | 0.26 V |

| Run 3 figures (schematic) | tt | ss_cold |
|---|---|---|
| enc_e, enc bench | 742 e- | |
| channel gain_mv_fc | 20.36 | 19.00 |
| channel tpeak_ns | 254.3 | 292.3 |
| channel inl_pct | 0.41 | 0.43 |
| channel code | 14 | 16 |
| gm_loop pm_deg, vds_spread_pct | 59.5, 0.011 | |
| tone tone_diff_mv | 0.17 | |

The enc bench gives 886 e- at ss_hot (code 6). At ss_cold the parent commit gives 291.2 ns,
code 16, 19.32 mV/fC and 0.42 % on the channel bench, so the tpeak miss there is not from this
change. Its search keeps the first trial (16) and clears 24, 20, 18 and 17, while the enc
bench's .ac search finds quadrature near code 8 at ss_cold.

After run 3 at tt the csa gives 238 e- (input device) and 143 e- (the rest), the leakage 35 e-,
and everything after the csa 687 e-: biq1 460 e-, biq2 358 e-, cr 314 e-, s2d 164 e- and the
buffer 76 e-.

## Analysis of what is left

At fixed swing, a shaper cell's noise power per unit of g_m is fixed, so the shaper's share of
the ENC falls only as the square root of its current and capacitance. Bringing the part after
the csa from 687 to about 220 e- would take about ten times the shaper current, which
breaks the specification's 6 mW. Run 3 uses the cr node's headroom, and biq1's node a and the
biq2 nodes were already at their limit, so no further gain can move ahead of the shaper without
a higher headroom at ss_cold. The biq2 cells of the core keep only 0.10 to 0.14 V at the top of
a 50 fC pulse at ss_cold, already under the rule, with or without run 3.

Within the A_V devices (xm4, xm5 and xm8 of each cell) the noise power follows the square of the
cell's triode conductance, because their noise moves V_DS. In run 3 those of biq1's integrator
carry 7.8 % of the output noise power, those of its input cell 7.0 % and those of the cr load
5.1 %. Splitting
such a cell into two instances of half the width halves that part at 2 uA per added cell. For
biq1's two large cells on both sides that is about 4 % of the ENC for 8 uA. The row stays open
with 742 e- at tt and 886 e- at ss_hot.

## Run 4

The enc bench now prints the shares of the output noise power by block and by device role (triode
inputs, output sources, A_V loop, other); the extracted core's numbered devices take their roles
from their nets. In the final CI run before this one the A_V loop carried 39 % of the noise of cr
and biq1, and each stage's ENC squared per microampere was about 5300 e-^2/uA for cr, 1800 for
biq1, 1100 for biq2 and the summers, 340 for the s2d and 250 for the csa's input.

First the A_V loop was made quiet (doc/notes/av-loop-noise.md): its share of every cell's noise
is now 7 to 10 % at tt, for about 170 uA over the channel. Then the stages were scaled in
impedance by the marginal rule. cr carries three times its units, switches and transconductor
width, and the s2d's followers three times their current to drive its banks; biq1 carries twice
its units and widths, and its input cell 6 % less than twice, since the scaled cr node gave the
channel 6 % more gain. The cr and biq1 banks now carry the drawn plate wiring (cells/ibank.spice,
cells/crbank.spice). biq2 keeps its size: by the same rule it would take 1.26 times its current,
which buys about 4 e- for about 80 uA, and it is the drawn core.

| Enc bench, tt | Run 3 (final CI run, extracted) | Run 4 (extracted) |
|---|---|---|
| ENC | 780 e- | 525 e- |
| code | 11 | 16 |
| csa, share of noise power | 13.5 % | 28.8 % |
| cr | 18.3 % | 8.3 % |
| biq1 | 38.9 % | 24.2 % |
| biq2 and the summers (core) | 23.3 % | 25.8 % |
| s2d | 4.8 % | 10.1 % |
| A_V loops | 39 % of cr's and biq1's noise | 4.9 % of all the noise power, 7 to 10 % of each cell's |
| channel power (channel bench) | 3.70 mW | 5.23 mW |

At run 4 the stages' ENC squared per microampere are about 200 e-^2/uA for biq1, biq2, the s2d
and the csa's input, and 160 for cr with its followers, so the rule is met and the next
microampere buys about as much anywhere.

Run 4 at the five corners, final CI run, extracted core (e- rms):

| Line | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| calibrated code | 16 | 10 | 8 | 27 | 25 |
| csa input device | 242 | 205 | 284 | 200 | 273 |
| rest of the csa | 143 | 122 | 158 | 129 | 164 |
| leakage shot noise | 34 | 34 | 34 | 34 | 35 |
| everything after the csa | 442 | 491 | 555 | 354 | 397 |
| total | 525 | 547 | 644 | 428 | 510 |
| A_V loops, share of the noise power | 4.9 % | 9.4 % | 3.6 % | 7.8 % | 2.6 % |

At ss_cold the A_V loops carry 9.4 % of all the noise power, about 14 % of the shaper cells'
own, above the tenth they keep at tt; the cause was not run down.

## What 400 e- would take

At tt the run-4 channel has 276000 e-^2 of ENC squared. About 27000 of it does not scale with
current (the csa's feedback and bias devices, the leakage and the buffer). The rest, about
249000 e-^2, comes from stages that draw about 1300 uA between them and whose noise power falls
as 1/I. 400 e- is 160000 e-^2, which leaves 133000 for those stages, 1.87 times less, so they
would need about 1130 uA more and the channel about 9 mW. With the 0.47 mW left below 5.7 mW
the same stages reach about 500 e-. The row stays open with its best figure.
