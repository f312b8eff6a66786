# Comparator offset

## Design

The comparator is a continuous preamplifier in front of the PMOS-input StrongARM latch. The
preamplifier takes half of the bias cell's ib_cmp line, 5 uA, into a PMOS pair of 100u/2u per side
with 240 kohm rppd loads to ground. At tt the pair runs at a g_m/I_D of 19 per volt with 0.6 V
across each load, which gives a gain of about 11.5. Its input pair sets the offset: 200 um2 per
device gives 0.45 mV (1 sigma) for the pair from the kit's 4.5 mV um threshold mismatch, and the
load resistors add about 0.01 mV. A 1 pF MIM capacitor on each output holds the latch's
common-mode kick, and the pair's small gate-drain capacitance keeps that kick off the detector
filter.

The latch's tail is a 10 uA copy of the ib_cmp line behind the strobe switch. Its input pair then
integrates in moderate inversion, at a g_m/I_D near 14 per volt, until the decision nodes reach
the NMOS threshold. The latch's gain before regeneration is about 10, so the 5 mV (PMOS) and
10 mV (NMOS) mismatch of its small cross-coupled pairs stays near 1 mV at the latch's own inputs
and about 0.1 mV at the comparator's input. The switch sits between vdd and the current source, so
that the tail is not precharged to vdd and dumps no charge into the integration. A small NMOS holds
the node between the two (feed) low while the strobe is low. Left floating between two off
devices, that node made the chain bench's operating point fail in 5 of 20 mismatch samples
(doc/notes/chain-mismatch.md).

Beyond regeneration the winning decision node climbs only on the 10 uA tail, about 16 V/us. The
NOR latch therefore has weak PMOS stacks (2u/1u) and strong NMOS inputs (4u/0.45u), which put its
trip point near 0.9 V. The winning node passes that level during regeneration itself, and the
losing node stays well below it during the integration.

| Quantity (tt, schematic) | First cut | Now |
|---|---|---|
| offset, 1 sigma, 20 samples | 1.88 mV | 0.58 mV |
| delay from strobe to out | 2.26 ns | 30.8 ns |
| filter kickback 1 us after a strobe | 0.18 to 1.0 mV | below 0.01 mV |
| supply current between strobes (with the bias cell) | 112.6 uA | 118.1 uA |

The offset and kickback in the last column are from `signoff sim signoff/vilcor.toml
comparator_offset --corner tt -j 3`, and the delay and current from benches/comparator.sp in
`signoff sim signoff/vilcor.toml comparator_offset comparator --corner tt -j 3`, all on the
schematic.

Without mismatch the comparator decides rightly at +1 mV and -1 mV at every corner. The tt row
is from the runs above, and the others from `signoff sim signoff/vilcor.toml comparator_offset
comparator --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`, all on the schematic.

| Corner | kick_mv | Delay | Current between strobes |
|---|---|---|---|
| tt | 0.0044 mV | 30.8 ns | 118.1 uA |
| ss_cold | 0.0050 mV | 26.7 ns | 114.8 uA |
| ss_hot | 0.0014 mV | 36.4 ns | 108.4 uA |
| ff_cold | 0.0104 mV | 26.2 ns | 129.5 uA |
| ff_hot | 0.0163 mV | 36.3 ns | 122.6 uA |

The preamplifier's 5 uA is the only static current added. Its gate capacitance, about 0.44 pF per
side, adds about 0.2 pF to the 1 pF across the detector's second pole.

## Offset bench

benches/comparator_offset.sp drives the comparator through the detector's 400 kohm resistors and
1 pF, strobed at 1 MHz and high for half the period. The differential input holds at -4 mV for
10 us, ramps to +4 mV in 80 us, holds for 10 us and ramps back. The ramp moves 0.1 mV per strobe.
The input at the strobe that first flips the decision is taken in each direction. The filter's
lag, the ramp's step and any hysteresis enter the two with opposite signs, so their mean is the
offset (offset_mv), within 0.05 mV. kick_mv is the filter's differential error just before a strobe
after 8 strobes at a constant input, at either decision. A sample whose offset lies beyond 4 mV
finds no flip and fails.

The row comparator_offset holds |offset_mv| at or below 2.4 mV in each of 20 samples. The
peaking-time budget gives the detector and comparator offsets together 0.6 % at 3 sigma, about
0.5 degree or 3.4 mV at the comparator input. Split equally in quadrature, the comparator's share
is 2.4 mV at 3 sigma. The row comparator_kick holds kick_mv at or below 0.1 mV at every corner.
The figures above were taken while both rows were in signoff/vilcor.toml. Twenty samples of this
bench take about 80 core-minutes, so both rows now live in sweeps/mismatch.toml and run with
`make comparator`, outside CI. In CI the chain bench's row chain_decision judges the comparator's
offset under mismatch together with the summers and the detector.

The supplies reach the bench through 0.5 ohm and the strobe through 50 ohm. With a 5 ns step
limit, ngspice stopped with a time step too small at vdd in sample 12 of the first version, and
in samples 9 and 18 once feed was held low. Each stop came about 27 ns after a strobe, while the
latch regenerated, right after the step had grown to 2.5 ns. In copies of the failing decks, 5 pF
of MIM decoupling on each supply carried sample 12 of the first version through but not the same
sample with feed held low, and rshunt=1e12 carried that one but not samples 9 and 18. A 1 ns step
limit alone carried all three, and the bench now uses it. A sample takes about 4 minutes.

## Cause of the first cut's offset

The first cut switched the latch's tail straight to vdd. Its input pair, with gates at the
detector's 0.32 V, evaluated at about 2 V of overdrive, where g_m/I_D is near 1 per volt and the
integration gain near one, so the mismatch of the small cross-coupled pairs reached the input
almost undivided. The input pair alone (72 um2 per device) gives 0.75 mV. What kept the total
near 2 mV was the kick itself. The inputs had only 75 fF to ground each, so the gates followed the
tail up by more than a volt and the overdrive fell. The same kick left 0.18 to 1.0 mV on the
detector filter 1 us later (10 mV at its peak), ten times the 0.1 mV that the next strobe allows.

## Attempts

All figures are from `signoff sim` of comparator_offset at tt with 20 fixed-seed samples
(schematic), and delay from benches/comparator.sp at tt.

| Attempt | Change | Sigma | Mean | Worst | kick_mv | Delay |
|---|---|---|---|---|---|---|
| first cut | none | 1.88 mV (19 of 20) | -0.17 mV | 3.65 mV, and beyond 4 mV in sample 2 | 1.0 | 2.26 ns |
| 1 | preamplifier, 1 pF outputs, tail switched to vdd | 1.05 mV | 0.55 mV | 3.25 mV | 0.015 | 1.70 ns |
| 2 | latch tail a 10 uA source | 0.30 mV (18 of 20) | 0.14 mV | 0.75 mV | 0.007 | 47.9 ns |
| 3 | NOR latch trip point near 0.9 V | 0.31 mV | 0.17 mV | 0.80 mV | 0.008 | 29.9 ns |
| 4 | supplies through 0.5 ohm, strobe through 50 ohm, feed held low, 1 ns step limit | 0.58 mV | 0.11 mV | 1.30 mV | 0.008 | 30.8 ns |

Attempt 1 moved the offset behind the preamplifier but left it at 1 mV. In sample 8 the
preamplifier's outputs stood 45.9 mV apart at -4 mV of input, a gain of 11.5 with almost no offset
of its own, yet the comparator flipped at 3.25 mV, 37 mV at the latch's inputs. With 1 pF to
ground on each output the gates now rose only about 0.5 V with the tail, so the latch evaluated
at full overdrive and its own offset grew to about 12 mV (1 sigma).

In attempt 2, two samples stopped with a time step too small during a regeneration. Their nodes
showed the winning decision node crossing the NOR latch's 1.6 V trip point slowly on the tail's
10 uA, with about 250 uA through the NOR gate while it did. Attempt 3 moved the trip point into
the regeneration.

Attempt 4 gives 0.58 mV where attempt 3 recorded 0.31 mV. The cell of attempt 3 on the bench
with 0.5 ohm supplies gave 0.58 mV as well (19 of 20, sample 12 stopped), and a copy of its worst
sample (15, 1.40 mV) gave the same 1.40 mV with ideal supplies. Neither the supplies nor the
pull-down on feed account for the difference, and its cause is not known. A device added to the
cell moves the mismatch draws of the devices after it, so sample numbers do not carry over from
one attempt to the next. At 0.58 mV the comparator's 3 sigma is 1.7 mV, within its 2.4 mV share,
and in the chain bench it decides rightly in all 20 samples (doc/notes/chain-mismatch.md).
