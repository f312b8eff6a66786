# Calibration chain under mismatch

## Symptom

benches/chain.sp runs the summer, the replica summer, the detector and the comparator on the
bias cell with 20 fixed-seed mismatch samples at tt, 0.5 degree either side of quadrature. Its
first version took each phase 6 us after the operating point and gave a phase error of about
1.5 degree (1 sigma), with three samples whose detector did not respond at all (slope near
0.1 mV per degree instead of 6.9).

## Causes

- The bench read the detector too early. At the operating point the limiters sit still, so the
  detector starts near full scale (about 640 mV) and its two 0.8 us poles take about 12 us to
  come within 0.05 degree. Copies of samples 1 and 13, run to 30 us, read 0.05 and 1.5 mV at
  the end against -13 and 42 mV over 4 to 6 us. The bench now holds the first phase for 18 us
  and steps to the second, as a code step of the search does, deciding 8 us after each.
- The limiter's 4u/0.4u input pair has an offset of several millivolts against the summer's
  15 mV tone. In 2 of 20 samples (3 and 11) a limiter stalled and the detector read a constant,
  so calibration would fail in those parts. The offset also sets the duty cycle of the
  limiter's output, and the detector read part of that as phase.

## Fix

The limiter's input pair is 16u/1.6u (26 um2), which quarters its offset. With the settled
bench (signoff sim, chain, 20 samples, tt, schematic) every sample responds, with a slope of
6.5 to 7.1 mV per degree, and the detector's phase error is at most 0.41 degree (sample 6),
within the 0.5 degree random share of the peaking-time budget.

The comparator then decides wrongly in 4 of 20 samples at 0.5 degree from quadrature: it
decides high with +2.43 mV at its input in sample 12 and low with -2.68 mV in sample 20, so its
own offset reaches about 2.5 mV, against about 3.4 mV for detector and comparator together.

## Comparator

The comparator now has a preamplifier ahead of its latch (doc/notes/comparator-offset.md). In
its first version, `signoff sim signoff/vilcor.toml chain --corner tt -j 3` (20 samples,
schematic) found no operating point in 5 of 20 samples (7, 8, 12, 16 and 20). ngspice then fell
back on a transient start-up, which left the summer output near 3.06 V and the replica's between
2.53 and 2.65 V, against about 2.09 V for both in a sample that converged. The limiters barely
switched and the detector read between -551 and +598 mV at both phases, so samples 7, 12, 16 and
20 decided wrongly and sample 8 gave no value.

The node between the latch's strobe switch and its tail source floated between two off devices.
Copies of sample 7's deck converged by gmin stepping with the old latch-only comparator, and also
with either the preamplifier or that node taken out. A small NMOS now holds the node low while the
strobe is low, and the operating point then converged in copies of all five samples.

With that change the same command (20 samples, schematic) finds the operating point in every
sample, and the comparator decides rightly at both phases in 20 of 20, so the row chain_decision
is met.

| Figure (tt, 20 samples, schematic) | Value |
|---|---|
| chain.bracket | 1 in every sample |
| detector phase error, chain_offset_abs_deg | 0.015 to 0.429 degree (sample 12) |
| detector slope | 6.26 to 6.85 mV per degree |
| smallest comparator input at a decision | 0.39 mV (sample 12, 90.5 degrees) |

The comparator comes last in the deck, so its devices do not move the mismatch draws of the
summers and the detector. With the old comparator, the copy of sample 7 gives the same summer
outputs at the operating point to five digits. The comparator's own draws differ from those of the
same sample number on its offset bench.

## The decision's flip point

The figure above was the detector's zero crossing between two phases and left the comparator
out. benches/chain.sp now steps the source phase in 0.02 degree steps, one tone period each, from
89.14 to 90.86 degrees and back, strobes the comparator once a step, and takes the mean of the
phases where the decision flips on the way up and on the way down, so that the detector's lag
(about 0.14 degree at that ramp) cancels. The row chain_offset judges the mean plus and minus
three sigma of 20 samples (figure flip_deg). The bench also prints the detector's own zero
crossing (zero_deg) and the comparator's part (comparator_deg).

| chain bench, tt, 20 samples, extracted core | Mean | Sigma | Mean + 3 sigma |
|---|---|---|---|
| flip of the decision (deg) | -0.040 | 0.226 | 0.638 |
| detector zero crossing (deg) | -0.052 | 0.200 | 0.548 |
| comparator, flip less zero (deg) | 0.012 | 0.080 | |

The row is missed. The detector path carries about 78 % of the variance and misses the row on
its own. Two operating-point failures met on the way (sample 9 found no operating point, and
with a 1 Tohm shunt sample 13 stopped on a time step too small while the latch regenerated) are
avoided by a 100 Tohm shunt on every node, which moves the flips by less than 0.0001 degree.
A sample takes about 6.5 minutes on one core.
