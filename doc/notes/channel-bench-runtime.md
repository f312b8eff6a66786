# Channel bench run time

## Symptom

benches/channel.sp took 16 m 56 s at tt on one core, against the architecture's 10 minutes,
and at ss_cold and ff_cold it had not finished after signoff's 30 minutes.

## Cause

At tt the time step is held near 3.5 ns by the relative tolerance of 1e-4 on the tone and the
clock edges, and the leakage's shot noise, sampled every 10 ns, adds a breakpoint at each
sample. At -40 C the step count was the same (about 280 a microsecond over the first 12 us) but
each step took about seven times the Newton iterations: the off bank plates and the filtered
bias nodes are held only by leakage, which is far smaller when cold.

## Fix

The deck runs with reltol 5e-4, samples the shot noise every 50 ns (10 MHz wide, still past
the shaper's band, with the rms scaled to keep 2qI) and puts 1 Tohm from every node to ground
(rshunt). At tt the run then takes 9 m 9 s and its figures move by less than the measurement's
resolution: tpeak 250.36 against 250.21 ns, inl 0.968 against 0.977 %, gain 18.94 against
18.92 mV/fC. The first 12 us at ss_cold take 57 s instead of 6 m 29 s.
