# Detector offset and its start after the supply ramp

## Systematic offset

The first cut's detector crossed zero 5.2, 5.1 and 9.9 degrees away from quadrature at tt,
ss_cold and ff (3.6 V, 85 C) on the real bias cell. Two causes added: the Gilbert cell drove its
upper pair from the reference limiter and its quad from the summer limiter, so the ports slewed
differently; and the summer carried 6.4 mV of tone against the replica's 41.5 mV, so the two
limiters added different delays. The reference limiter also had a lift of its own, which took its
pair out of saturation at ff_hot.

Fix: both paths use one limiter cell with the same loads and no lift on one side only; the
Gilbert stage is two cells with their ports swapped and their outputs summed; the biq2 tone
input is sized so that both limiters see the same tone. benches/phase_det.sp on the real bias
cell with the channel's amplitudes (signoff sim, schematic) gives at most 0.051 degree over the
five corners (ss_hot), and a slope of 5.71 mV per degree at ss_cold.

## Wrong decisions after the supply ramp

With the symmetric detector in place, the whole channel at ss_cold ended on code 16 and peaked
at 303.4 ns. Debug copies of the channel deck, saving the detector output, the strobe, the
decision and both summer outputs, showed the detector output at -535 mV at 22 us rising to
+160 mV at 36 us, while the lag of the summer behind the replica held steady at 109 degrees.
The limiters' inputs were AC coupled through 1 pF into a 1.7 Mohm return (a 95 kHz corner, a
time constant of about 2 us that grows at cold), so the summer's slowly settling DC after the
supply ramp reached the limiters as an input offset over the first strobes. benches/phase_det.sp
starts from the operating point, so it could not show this; the channel bench does.

Fix: the return is now 500 kohm (320 kHz, still 8.5 times below the tone), which settles within
a strobe. After the change the channel at ss_cold lands on code 6 at 254.5 ns and
benches/phase_det.sp at ff_hot gives 0.019 degree (signoff sim, schematic).
