# Start-up bench

## Design

benches/startup.sp times the bias lines of the analog top (top/analog.spice) after a supply ramp, with every block that the bias cell feeds on its lines. Hold is high and the code is 16 without the half unit, as at the start of a search. The tone input and the test capacitor are grounded through their source resistances, the detector is 5 pF without leakage, and the outputs carry the channel's 1 pF and 10 fF. vdd and vddd ramp together from 0 through 0.5 ohm, in 1 ms in the first run and in 1 us in the second, with alterparam and reset between them.

The settled value of every line is its value at the end of the slow run, 60 us after the ramp ends. Both runs are timed against it from the end of the ramp, where vdd reaches 99 % of its final value, to the last exit from the line's band. A line that is already inside its band then reads zero. A line that is outside its band at the end of the fast run reads 1e6 us. If any ib line rests more than 25 % away from 10 uA at the end of the slow run, the cell is taken to have stayed off and the figure is 1e6 us. startup.t_start_us is the latest line of both runs, and each line prints as t_LINE_slow_us and t_LINE_fast_us. supply_LINE_v is the supply at which the line settles on the slow ramp. The logic supply vddd is up before the ramp, since hold must be high through it.

| Line | Read as | Band |
|---|---|---|
| vcm | v(xdut.vcm) | 5 mV |
| vtune | v(xdut.vtune) | 3 mV, about 1 % of g_m at the 0.32 V triode V_DS |
| vbank | v(xdut.vbank) | 10 mV |
| vp | V_SG, v(vdd) - v(xdut.vp) | 3 mV |
| vn | v(xdut.vn) | 3 mV |
| line_csa, line_s2d, line_buf, line_det, line_cmp | drain current of the bias cell's cascode sinks | 5 % |
| csa_sink, s2d_tail, buf_tail, det_tail, cmp_preamp | xm_sink of the csa, xm_tail_in of the s2d, xm_tail_p of the buffer, xtaila of the detector, xm23 of the comparator | 5 % |
| gm_source, gm_drive | xm6 and xm5 of the load transconductor in xcrp | 5 % |

The currents are the devices' ids, read without a meter in any line, so the bench depends on the schematic names of these devices.

## Results

`signoff sim signoff/vilcor.toml startup` at five corners, extracted core:

| Corner | startup.t_start_us | latest line (fast ramp) | t_start_from_90_us |
|---|---|---|---|
| tt | 7.95 | vcm | 8.04 |
| ss_cold | 8.13 | vcm | 22.9 |
| ss_hot | 9.87 | vtune | 38.0 |
| ff_cold | 6.45 | vcm | 6.55 |
| ff_hot | 7.78 | vtune | 7.87 |

On the 1 ms ramp every line is settled by the end of the ramp at every corner. At ss_cold and ss_hot vcm and vtune still follow the supply up to about 2.87 V, so timed from 90 % of the supply, as the former bench did, they read 23 and 38 us. That is the bias cell's supply dependence between 2.7 and 2.87 V, inside the ramp and below the 3.0 V minimum supply, not a late start, so the row, start-up after the supply ramp, is timed from the end of the ramp, and t_start_from_90_us is printed beside it.

The g_m servo's resistor branch rests 0.29 V above vcm, and its source from vdd runs out of headroom below about 2.87 V at ss_cold. Two changes were tried and taken back. With half the servo current through the resistor the slow ramp settled at 2.56 V at ss_cold, but the servo's bandwidth halved, the fast ramp took 10.4 to 12.9 us at four corners, and vtune still followed the supply to 2.82 V at ss_hot. With half the resistor and a sense cell of two units, the bias stayed off at ff_cold on the slow ramp (every ib line at 0.2 uA, vcm at 1.33 V), a second operating point that the former start-up circuit does not leave.

## Simulation problem

On the slow ramp with gear integration ngspice stops with "Timestep too small" (trouble reported at node vdd) near 596 us at ss_cold (1.79 V) and near 370 us at ff_cold (1.33 V), whatever the truncation error limit, gmin, iteration limit or a 100 pF capacitor on vdd. With vddd ramped together with vdd the stop at ss_cold moved with the level shifters' flip. With the trapezoidal rule the slow run completes at every corner. After the fast ramp, second order gear stopped near 2.6 us while the reference started, and backward Euler completes it. The deck sets each method for its own run.
