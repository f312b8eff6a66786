# Phase detector first cut

## Limiter gain

The first limiter used 4 um by 1 um pmos pairs on body-tied-to-vdd wells and 150 kohm loads,
and its two tails were mirrored at 2 uA instead of 4 uA. Its gain was about 1.4 from input to
output, so the 40 mV tone was never limited and the slope was 1.4 mV per degree. The pairs are
now 10 um by 0.5 um with their bodies on their sources, the tails carry 4 uA and the loads are
200 kohm rhigh, which saturates both limiters at 0.8 V peak to peak and gives about 10 mV per
degree.

## Open problem: systematic phase offset

The output crosses zero well away from 90 degrees, which the error budget allows only 0.7
degree for. The figures below come from benches/phase_det.sp (schematic, sig at 40 mV, ref at
75 mV) and from copies of it with other ref amplitudes.

| Case | Output at 90 degrees | Offset |
|---|---|---|
| tt, ref 40 mV | 28.8 mV | 2.9 degrees |
| tt, ref 75 mV | 54.8 mV | 5.5 degrees |
| tt, ref 100 mV | 72.1 mV | 7.1 degrees |
| ss_cold, ref 75 mV | 96.4 mV | 8.8 degrees |
| ff_cold, ref 75 mV | 43.8 mV | 4.9 degrees |

Two effects add. The Gilbert cell is not symmetric, because the reference limiter drives the
upper pair and the summer limiter drives the quad, and the quad's source nodes must slew on
every reference edge. The limiters also add an amplitude-dependent delay, about 0.6 degree per
10 mV of ref amplitude, because their outputs slew for 10 to 20 ns. Candidate fixes are faster
limiters with more current, a third limiter stage, and chopping the two Gilbert ports on
alternate strobes. None has been tried yet.
