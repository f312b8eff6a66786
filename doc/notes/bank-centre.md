# Bank off centre at the crossings of the passives

## Symptom

At ss devices with best-case passives on 3.0 V and -40 C, the quadrature bench (an .ac search of
biq2's phase against the code at the tone, half unit off, extracted core) put quadrature at code
32.44, beyond the bank, so every trial of a search reads too fast, cal_fsm ends at 31 with err
and restores code 13. At ff devices with worst-case passives on 3.6 V and 85 C it put quadrature
at code 6.27, near the other end.
The five corners only reach codes 8.40 (ss_hot) to 27.53 (ff_cold), because they pair slow
devices with slow passives, and the g_m servo makes g_m/C follow the passives.
(`signoff sim sweeps/crossings.toml quadrature`, tone at 2.72 MHz.)

With the code in range at that crossing (attempt 3 below) the channel still missed the nonlinearity row: 1.92 %
at code 28, with the 40 and 50 fC pulses peaking at 262 and 273 ns. The shaper's own outputs
were within 7 % of their gain at 50 fC and peaked at 239 to 244 ns (a transient of the analog top
at code 28); the buffer's output was the part that grew. A DC sweep of one buffer side at that crossing showed its follower
error rising from 6.5 mV at a 2.2 V input to 44 mV at 2.6 V and 330 mV at 2.65 V, while a 50 fC
pulse takes shp from 2.19 V to 2.74 V there.

## Cause

The quadrature code spans 26.2 codes over the crossings (6.27 to 32.44), against the 27 codes
of the code_range row (2 to 29), and the bank put it 3.4 codes too high. The tone frequency fixes
where in the bank quadrature falls, and it also sets the calibrated peaking time, which with the
drawn core ran 3.7 % long at tt at 2.72 MHz (259.4 ns, the final CI run before this change).

In the buffer, the mirror's diode side d_p sat at vdd - 0.28 V (the 50 kohm degeneration) - V_SG
of a 4u/1u PMOS at 5 uA, which is 1.18 V at ss devices and -40 C. The feedback device of the
follower pair, whose source follows the input, left saturation above about 2.5 V of input.

## Attempts

Each candidate below was run with `signoff sim sweeps/crossings.toml` (quadrature bench at nine
corners, channel bench at tt, ff_cold, ff_wcs_hot and ss_bcs_cold, extracted core).

1. Two more fixed units in every bank (biq2's drawn bank one row longer): quadrature 4.06 to
   30.15, still above 29 at ss_bcs_cold.
2. The same with the tone at 2.80 MHz: quadrature 2.65 (ff_wcs_hot) to 27.79 (ss_bcs_cold), too
   near the bottom, and the channel calibrated on code 2 at ff_wcs_hot. Peaking time at 20 fC:
   251.3 ns at tt, 243.6 at ff_cold, 257.3 at ff_wcs_hot, 245.4 at ss_bcs_cold; nonlinearity
   2.20 % at ss_bcs_cold.
3. The banks as drawn and the tone at 2.85 MHz: quadrature 3.98 (ff_wcs_hot) to 28.66
   (ss_bcs_cold), 13.59 at tt. Channel: codes 13, 23, 3 and 28; peaking time 247.3, 240.2,
   251.9 and 242.1 ns; nonlinearity 0.51, 0.68, 0.57 and 1.92 %. Kept.

## Fix

The tone moves from 2.72 to 2.85 MHz (top/tone.spice), which places quadrature at least three
codes inside each end of the bank at every crossing of the passives and brings the channel's
peaking time at tt from 259.4 to about 247 ns. The quadrature bench and its row quadrature_code
(3 to 29) run at the five corners in CI, and `make crossings` runs it with the channel bench at
the four crossings of the passives.

The buffer's mirror devices are 20u/0.5u and their degeneration 20 kohm (0.1 V), which lifts d_p
by 0.54 V at ss_bcs_cold; its follower error stays within 0.4 mV up to a 2.9 V input there
(DC sweep, `signoff sim`, schematic buffer fed 10 uA of bias). The buffer bench gives a
phase margin of 65.1 degrees at ff_hot and a CMRR of 57.5 dB, worst of 20 samples at tt.

## Left after this fix

With the buffer mended, the channel at ss_bcs_cold peaked at 241.8 ns on code 28 but its
nonlinearity read 4.27 %, and 8.64 % at ss_bcs: biq2's nodes that rise toward vdd left their
PMOS output sources' saturation there. The note "Shaper headroom at ss devices with best-case
passives on 3.0 V" has that fault and its fix, which also moves quadrature to 4.14 (ff_wcs_hot) to 26.67 (ss_bcs_cold).
