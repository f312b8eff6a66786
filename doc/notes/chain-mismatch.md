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
