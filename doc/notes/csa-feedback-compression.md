# csa feedback element compresses large pulses

## Symptom

In benches/csa_loop.sp at tt (schematic) the csa gave 4.79 mV/fC at 20 fC and 4.63 mV/fC at
50 fC, about 3 % of compression. The nonlinear discharge of the feedback element has a 0.5 %
share of the nonlinearity.

## Cause

The output steps positive, so `out` becomes the source of the PMOS feedback device, whose gate
is biased near threshold by the replica. Its current grows steeply with the step, so large
pulses lose more charge before the peak.

## Fix

Not found yet. A long deep-triode PMOS with its gate at vss slowed the loop to 11 MHz. The item
stands in signoff/pending as csa_feedback_linearity.

The feedback device is also the csa's second noise source (72 uV of 204 uV from 300 kHz to 5 MHz at tt in benches/csa_noise.sp, about 98 e-), so a fix that lowers its resistance costs ENC.
