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
