# Supply-independent bias reference

## Design

The unit current of cells/bias.spice is the gate-source voltage of xnref across the rppd
resistor xrref. The pass device xnpass carries the resistor current up into the PMOS diode xpref,
which sets vp, and xpcopy returns a quarter of it to xnref. The loop through xnref and xnpass
forces ref to V_GS of xnref at that current, so the unit current is

    I = V_GS(xnref) / R(xrref)

and the supply appears only in the drain-source voltage of xpcopy. A relative error e in the
copy moves ref by (V_ov / 2) e, so it reaches I reduced by V_ov / (2 V_GS), about 0.2. The same
ratio is the gain of the positive loop through the PMOS mirror, whatever the copy ratio, so the
copy branch is a quarter unit and adds about 2 uA to the cell. The 0.2 pF on pass_gate is the
dominant pole of the loop.

xnref runs at the density of a 4u/4u device at 8.1 uA, near its zero temperature coefficient.
The unit current then drifts with temperature about as little as the former (vdd - V_SG)/R
reference did at a fixed supply, so vcm, vtune and vbank keep their temperature behaviour. The
kit's device data at 8.4 uA, tt, show why a beta multiplier was not used:

| Quantity at 8.4 uA, tt | -40 C | 27 C | 85 C |
|---|---|---|---|
| V_GS of a 4u/4u NMOS diode | 1.028 V | 1.014 V | 1.005 V |
| V_GS difference of 4u/4u and 16u/2u (beta multiplier, K = 8) | 0.259 V | 0.288 V | 0.321 V |
| V_SG of the 12u/4u PMOS diode | 1.121 V | 1.107 V | 1.087 V |

A beta multiplier's I R would move by -10 % and +11 % over temperature, and in strong inversion
it follows 1/(mu R), which is worse. Because vcm is V_T + V_DS/2 + I R_servo, with I R_servo near
1.2 V, either would move vcm by more than 0.1 V with temperature.

The start-up is a stack of two diode-connected NMOS from vp to pass_gate. In the zero-current
state vp is near vdd and pass_gate near ground, so the stack lifts pass_gate until xnpass
conducts. Once running, vp is at most 0.65 V above pass_gate at 3.6 V (ff_hot), well short of
two thresholds. The stack carries 0.1 fA at ff_cold and 7 fA at ff_hot, both at 3.6 V.

The five 10 uA sinks are cascoded. The cascode gate comes from a diode stacked on the sink
diode, so every sink sits at the diode's V_DS while the block's PMOS diode at its drain follows
the supply. Without the cascodes the 4u/4u sinks alone would move by 0.66 % from 3.0 to 3.6 V.
The other lines copy vp into NMOS diodes or fixed nodes. Of the 0.26 % that the csa line still
moves, ref accounts for 0.05 %, and most of the rest is xpsink, whose drain follows the supply.

## The former reference

The former reference was xpref into a 270 kohm rppd, so the unit current was (vdd - V_SG)/R,
about 45 % per volt. Every line followed it: the csa line was 8.66, 9.90 and 11.15 uA at 3.0,
3.3 and 3.6 V at tt, and vcm 1.955 to 2.169 V. On a 1 ms ramp the reference reached 5 % of its
final value only in the last 5 % of the ramp, so the startup row read 61 to 66 us at every
corner.

## Results

All figures are from the schematic. The new cell's figures come from `signoff sim` of the bench
named. The former cell's figures come from a deck outside the project that holds both cells with
the loads of benches/bias.sp, run with ngspice and the corner's model sections as signoff loads
them.

Supply dependence at tt (benches/bias.sp):

| csa line | 3.0 V | 3.3 V | 3.6 V | 3.0 to 3.6 V |
|---|---|---|---|---|
| former cell | 8.66 uA | 9.90 uA | 11.15 uA | 25.2 % |
| new cell | 9.916 uA | 9.931 uA | 9.942 uA | 0.26 % |

Each corner at its own supply. The old vcm at 3.3 V is given where it was run.

| Corner | csa line, former / new | cell current, former / new | vcm, former / new | vcm, former at 3.3 V | vtune, former / new | vbank, former / new |
|---|---|---|---|---|---|---|
| tt, 3.3 V | 9.90 / 9.93 uA | 61.0 / 63.0 uA | 2.066 / 2.066 V | 2.066 V | 1.206 / 1.205 V | 0.824 / 0.823 V |
| ss_cold, 3.0 V | 7.71 / 9.63 uA | 47.8 / 61.4 uA | 1.968 / 2.126 V | not run | 1.144 / 1.186 V | 0.870 / 0.892 V |
| ss_hot, 3.0 V | 7.74 / 9.15 uA | 47.7 / 57.8 uA | 1.988 / 2.130 V | 2.103 V | 1.270 / 1.315 V | 0.810 / 0.832 V |
| ff_cold, 3.6 V | 12.64 / 10.83 uA | 78.1 / 69.1 uA | 2.156 / 2.030 V | 2.059 V | 1.111 / 1.078 V | 0.828 / 0.810 V |
| ff_hot, 3.6 V | 12.48 / 10.32 uA | 76.6 / 65.2 uA | 2.210 / 2.019 V | 2.095 V | 1.289 / 1.233 V | 0.782 / 0.754 V |

Start-up (benches/startup.sp). The csa line of a cell on a 1 ms ramp is within 5 % of its final
value before the supply reaches 90 %, so t_slow_us is zero, and the figure is set by the 1 us
ramp.

| Corner | t_fast_us | 1 ms ramp within 5 % from | t_start_us |
|---|---|---|---|
| tt | 1.32 | 701 us (2.31 V) | 1.32 |
| ss_cold | 3.19 | 845 us (2.53 V) | 3.19 |
| ss_hot | 2.07 | 798 us (2.39 V) | 2.07 |
| ff_cold | 0.83 | 618 us (2.22 V) | 0.83 |
| ff_hot | 0.82 | 612 us (2.20 V) | 0.82 |

Loops, tone and channel with the new cell:

| Bench, corner | Figures |
|---|---|
| gm_loop, tt | pm_deg 59.4, vds_spread_pct 0.012, av_margin_v 0.376, loop_dc_db 45.7 |
| gm_loop, ss_cold | pm_deg 51.6, vds_spread_pct 0.028, av_margin_v 0.627, sink_margin_v 0.558 |
| gm_loop, ss_hot | pm_deg 62.5, vds_spread_pct 0.009, av_margin_v 0.286 |
| gm_loop, ff_hot | pm_deg 77.5, vds_spread_pct 0.056, av_margin_v 0.173, loop_dc_db 26.3 |
| servo_loop, tt and ff_cold | pm_deg 105.3 and 95.8 |
| tone, tt | tone_diff_mv 0.044 |
| channel, ss_hot | tpeak_ns 258.0, code 6, inl_pct 1.06, gain 15.86 mV/fC, power_mw 2.99 |

## Problems met

The first resistor, 238 um long, gave 10.25 uA on the csa line at tt, 3.5 % high, because ref
settled at 1.027 V. It was lengthened to 244 um (125 kohm).

The bias bench first failed in ngspice: a vector made with let after an op belongs to that op's
plot, and the next op hides it. The bench names the plot of each supply (op2) instead.

The two-diode start-up stack (1u/2u each, from vp to pass_gate) passed the startup bench, whose
lines carry only the blocks' diodes, but in the channel at ss_cold the reference stayed off until
about 16 us, 6 us after the 10 us supply ramp, and vtune settled near 25 us. The search began at
reset release (20 us) with the detector still near full scale, kept bit 4 and ended on code 16
(tpeak 291 ns). The stack conducts only in weak inversion at -40 C and must lift pass_gate while
the channel's lines load vp and vtune. The start-up is now a pull-down on vp, enabled while
pass_gate is low and turned off by pass_gate itself. In a copy of the ss_cold channel deck vcm
and vtune then settle by 12 us, and the search ends on code 7. The startup bench gives 0.44 to
0.71 us at the five corners, and the cell draws 63.4 uA at tt (signoff sim, startup and bias,
schematic).

## Open

- vcm is now supply-independent, so at the 3.0 V corners it rests 0.14 to 0.16 V higher than the
  supply-following reference put it, and at the 3.6 V corners 0.13 to 0.19 V lower. Against the
  former cell at 3.3 V the difference is 27 mV at ss_hot, -29 mV at ff_cold and -76 mV at ff_hot,
  because V_GS of xnref rises with the threshold at ss. The swing headroom at 3.0 V is smaller by
  the same amount. The channel bench at ss_hot still calibrates and peaks in range, with inl
  1.06 % against 1.02 % in the last whole sign-off run and gain 15.86 against 15.56 mV/fC.
  The other corners of the channel bench were not run.
- The A_V source-drain margin at ff_hot falls from 0.233 V with the former cell (gm_loop deck at
  ff_hot with that cell, outside the project) to 0.173 V, and the A_V loop gain at DC from 36 to
  26 dB. The 1 uA level-shift current of cells/gm.spice no longer rises with the supply, while
  its rhigh resistor is 25 % low at that corner. vds_spread and gm_pm still hold.
- The enc and residue benches were not run with the new cell, so the reference's noise on vp and
  on the sink line is not yet judged.
