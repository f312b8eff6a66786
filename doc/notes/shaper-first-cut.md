# Shaper first cut misses gain and peaking time

## Symptom

benches/shaper.sp at tt (schematic, code 13 with the half unit, 0.25 V step through 2 kohm)
gave a peaking time of 258.1 ns against about 242 ns, a peak gain of 0.584 against 1.0, and a
biq2 output resting at 1.940 V against vcm at 1.809 V.

## Cause

The input widths were set from an assumed 6.8 uS/um of triode g_m. The narrow triode devices
(0.19 to 1.2 um) were not measured, so their real g per um and their rest levels differ.

## Fix

Not done yet. The plan is to measure each gm cell's g and rest level, set the input widths from
those figures, and then cut C0 and Cu by about 6 %. The item stands in signoff/pending as
shaper_scaling.
