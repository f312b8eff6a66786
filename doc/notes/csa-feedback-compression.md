# csa compression at large pulses

## Design

The folded cascode drives an internal node, amp, which carries the load, the cascode and a
0.3 pF compensation capacitor. A PMOS follower with its bulk on its source (30 uA) drives out
from amp. The feedback capacitor, the feedback PMOS and the reset switch sit on out, so the
follower is inside the loop and its offset and nonlinearity are corrected. out keeps its rest
level at in for the s2d, and amp rests one follower V_SG lower. The load is long (l=4u) with
twice its former overdrive, and the cascode diode is 8 um wide, which lowers the fold node by
about 0.2 V so that the cascode keeps its margin at ss_cold.

| Margin at rest, tt (csa_noise, schematic) | V |
|---|---|
| load, vdd - amp - vdsat | 0.77 |
| cascode, amp - fold - vdsat | 0.66 |
| sink, fold - source - vdsat | 0.32 |
| follower source, vdd - out - vdsat | 0.47 |

## Cause

Symptom: in benches/csa_loop.sp at tt (schematic) the first cut gave 4.911, 4.838 and
4.703 mV/fC at 2, 20 and 50 fC, taken at the peak within 200 ns, so 4.2 % of compression.

Cause: out rested at in, one input V_SG below vdd (0.64 V at tt, 0.53 V at ff_hot), and a
50 fC step is 250 mV. The load PMOS, with a vdsat of 0.28 to 0.33 V, kept 0.1 V of margin at
the top of the step at tt and none at ff_hot. A DC sweep of the open loop at tt showed the gain
falling from 632 at rest to 189 at the top of a 50 fC step. With a feedback factor near 1/34
the charge left on the input capacitance grew with the step. A diagnostic copy of the csa with
an ideal linear 9 Mohm resistor in place of xm_feedback compressed as much (4.48 and
4.35 mV/fC at 20 and 50 fC), so the feedback PMOS was not the main cause.

## Fix

The follower above gives the load the headroom. Figures come from csa_loop (schematic). The
gain is taken 50 ns after the edge, once the loop has settled, and the droop over the next
200 ns. Each baseline is extrapolated from 0.5 us before the edge.

| Corner | Cell | Gain at 2, 20, 50 fC (mV/fC) | Compression at 50 fC | Droop at 20, 50 fC | pm_deg | rise_ns |
|---|---|---|---|---|---|---|
| tt | follower | 5.073, 5.080, 5.090 | -0.34 % | 14.0 %, 16.1 % | 71.3 | 7.44 |
| ss_cold | follower | 5.047, 5.059, 5.075 | -0.56 % | 13.2 %, 15.7 % | 69.9 | 7.44 |
| ss_hot | follower | 5.092, 5.106, 5.122 | -0.60 % | 10.1 %, 11.7 % | 70.5 | 9.00 |
| ff_cold | follower | 5.016, 5.019, 5.021 | -0.09 % | 20.0 %, 22.8 % | 72.1 | 6.09 |
| ff_hot | follower | 5.046, 5.047, 5.021 | 0.50 % | 15.1 %, 16.7 % | 73.4 | 6.92 |
| ss_hot | first cut | 4.799, 4.746, 4.584 | 4.49 % | 9.2 %, 9.5 % | 86.5 | 8.75 |
| ff_hot | first cut | 4.312, 4.160, 3.808 | 11.70 % | 11.9 %, 10.7 % | 94.0 | 6.56 |

The first-cut rows were run on the same bench outside signoff, with the first-cut cell in the
deck that signoff wrote for that corner. The follower costs 14 to 21 degrees of phase margin.
At ss_hot the rise is 9.0 ns against the 10 ns limit.

The noise of the csa at tt (csa_noise, schematic) follows the higher charge gain, while its ENC
falls.

| Figure at tt | First cut | Follower |
|---|---|---|
| noise_uv, 300 kHz to 5 MHz | 203.6 | 209.5 |
| shaped_gain_mv_fc | 4.597 | 4.851 |
| enc_csa_e | 277.1 | 269.5 |
| xm_feedback, uV | 71.9 | 76.2 |
| xm_load, uV | 62.4 | 39.7 |

## Open

The feedback PMOS still drains large steps faster. Over 200 ns its droop is 2.1 % larger at
50 fC than at 20 fC at tt, and 1.5 to 2.8 % larger at the other corners, so the charge seen by a
250 ns shaper still compresses by about that much. Its gate would have to follow half the step
to make the current linear, which needs a high-impedance DC path for the gate and a smaller
feedback capacitor to offset the gate's coupling into in. Pole-zero cancellation by a scaled
copy would need a current input in the s2d. The item stays in signoff/pending as
csa_feedback_linearity.

The channel bench has not been run with the follower, so the inl and gain rows keep the
first cut's figures. The csa's charge gain at 20 fC rose by 7.6 % at ss_hot and by 21 % at
ff_hot, and the channel gain will move with it, so the fast corners must be checked against the
24 mV/fC limit.
