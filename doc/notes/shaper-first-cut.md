# Shaper first cut misses gain and peaking time

## Symptom

benches/shaper.sp at tt (schematic, code 13 with the half unit, 0.25 V step through 2 kohm)
gave a peaking time of 258.1 ns against about 242 ns, a peak gain of 0.584 against 1.0, and a
biq2 output resting at 1.940 V against vcm at 1.809 V.

## Cause

The input widths were set from an assumed 6.8 uS/um of triode g_m. The narrow triode devices
(0.19 to 1.2 um) were not measured, so their real g per um and their rest levels differ.

## Fix

The rest levels came from the narrow triode fingers (doc/notes/shaper-dc-balance.md). With the
fingers near the replica's width, the banks' unit capacitor was cut from 2.5 to 2.23 um a side
and biq1's input raised to a DC gain of 2.6. The channel deck then peaks at 250.4 ns after
calibration at tt, on code 13, with 18.94 mV/fC (channel bench, schematic).
