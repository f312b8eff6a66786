# Chain bench time step at the supply node

## Symptom

With the tone at 2.85 MHz, sample 1 of the chain bench at tt stopped at 51.8 us with "Timestep
too small, trouble with node vdd" in the CI run, so chain_offset and chain_decision had no value
for it. The other 19 samples ran.

## Cause

The bench's vdd node had only the devices' own capacitance behind 0.5 ohm, and the comparator's
latch draws its current there in a few picoseconds when it regenerates.

## Fix

A cap_cmim of about 1.4 pF decouples vdd in the bench. Samples 1 to 3 at tt then run, with flips
of -0.052, -0.132 and -0.052 degrees (`signoff sim signoff/vilcor.toml chain --samples 3`).
Looser tolerances (reltol 5e-4, as in the channel bench) stopped samples 1 and 2 earlier, and a
0.5 ns step limit ran but took 9 instead of 6.5 minutes a sample.

## Again with the output sources at 9 um a square

With the shaper's output sources at 9 um a square of input, samples 3 and 8 of the chain bench at
tt stopped at about 21 us with the same message behind the 1.4 pF. A cap_cmim of about 10 pF
(80 um square) and a 0.5 ns step limit each ran both to the end with the same flips (-0.033 and
+0.067 degrees, ngspice on the bench's own deck); the capacitor is kept, since it leaves the run
time as it was. The capacitor is one instance either way, so the mismatch draws of the samples
do not move with its size; adding it in the first place did move them, as its own mismatch is
drawn among the devices'.

## Sample 19 with the 10 pF capacitor

The CI run of the circuits with the 10 pF capacitor stopped sample 19 at tt 0.18 us into the
bench's first transient, with the same message; the other 19 samples ran. With a 0.5 ns step
limit, and separately with abstol 1e-11 and vntol 1e-5 at 1 ns, that sample ran past that point
(ngspice on the bench's own deck, stopped there). Neither was run on all 20 samples, so the bench
keeps its 1 ns limit and the stop stands in signoff/pending with chain_offset. A 0.5 ns limit
takes about 9 instead of 6.5 minutes a sample.
