# Shaper headroom at ss devices with best-case passives on 3.0 V

## Symptom

With quadrature inside the bank at every crossing of the passives (the note "Bank off centre at the
crossings of the passives"), the
calibrated channel at ss devices with best-case passives on 3.0 V missed the nonlinearity row:
4.27 % at -40 C (ss_bcs_cold, code 28) and 8.64 % at 85 C (ss_bcs, code 24), against 1 %
(`signoff sim sweeps/crossings.toml channel`, extracted core). Peaking time, code, gain and
calibration time met their rows there.

Transients of the analog top at those codes (extracted core, 10, 40 and 50 fC steps through the
channel bench's 100 fF test capacitor, tone off) showed where: at ss_bcs the gain at the buffer
output fell from 20.42 mV/fC at 10 fC to 18.13 at 40 fC and 15.96 at 50 fC, and at ss_bcs_cold
from 21.20 to 19.77 at 50 fC. The biq2 outputs and the n side's node a rise to 2.65 to 2.73 V
there, 0.27 to 0.35 V below vdd. Stages ahead of biq2 (cr, biq1) lost at most 4 % at 50 fC.

## Cause

Every transconductor rests at vcm, the level at which the replica's triode pair carries the
output source's current at the V_DS that the g_m servo sets: vcm = V_T + I/g_m + V_DS/2. With
12 um of output source a square of input, I/g_m was about 1.2 V, and vcm (operating points,
schematic) was 2.07 V at tt but 2.21 V at ss_bcs_cold and 2.28 V at ss_bcs, where V_DS reaches
0.73 V. The output source (4 um long, 1.1 to 1.2 V of V_SG in those operating points) has
an estimated 0.35 to 0.45 V of overdrive, and on a 3.0 V supply the gain fell once a rising node came within
about 0.35 V of vdd at 85 C and 0.27 V at -40 C, about 0.4 to 0.45 V above rest, which a 50 fC
pulse passes with the best-case MIM (the csa gives 5.8 mV/fC there). The source's saturation
voltage was inferred from where the gain fell; the devices were not probed one by one.

The falling side had room: the triode inputs stay in triode while the gate falls by less than
I/g_m - V_DS/2, an estimated 0.95 V at ss_bcs.

## Attempt

1. Output sources at 9 um a square of input (cells/gm.spice, drawn core by layout/core.tcl),
   three quarters of the reference unit. The replica in the bias cell is a gm cell too, so vcm
   follows, and the g_m servo's target is unchanged (the sense cell and the replica lose the
   same current). At fixed codes the rest levels fall by 0.22 to 0.26 V (1.82 V at tt, 1.97 V
   at ss_bcs_cold, 2.03 V at ss_bcs) and the gain at 50 fC is within 2.1 % of that at 10 fC at
   ss_bcs. Kept.

The bias cell's vcm line lost a quarter of its charging current with it, and the start-up bench
at ss_hot read 10.13 us against the 10 us row (vtune last, on the 1 us ramp). A second replica
unit on vcm gave 9.75 us, a servo capacitor of 0.9 pF in place of 1.4 pF 9.60 us, and both
together 9.37 us with a servo phase margin of 89.3 to 101.5 degrees over the corners
(`signoff sim` of the startup and servo_loop benches, extracted core). Both are kept.

## Fix

With attempt 1, before the start-up change above, the channel bench (`signoff sim`, extracted
core, tone on, calibrated) gives:

| Corner | Code | Peaking time, 2 to 50 fC (ns) | Nonlinearity (%) | Gain (mV/fC) |
|---|---|---|---|---|
| ss_bcs_cold | 26 | 241.8 to 250.9 | 0.34 | 22.46 |
| ss_bcs | 23 | 245.8 to 251.4 | 0.74 | 21.28 |
| tt | 12 | 245.3 to 251.1 | 0.32 | 20.80 |
| ss_hot | 5 | 252.7 to 257.4 | 0.26 | 18.06 |
| ff_cold | 22 | 240.3 to 248.6 | 0.40 | 23.74 |
| ff_hot | 21 | 246.8 to 252.8 | 0.57 | 22.01 |

The quadrature bench puts quadrature at 4.14 (ff_wcs_hot) to 26.67 (ss_bcs_cold) over the
corners and crossings, 13.12 at tt. The ENC estimate from .noise falls from 543 to 502 e- at tt
and from 662 to 619 e- at ss_hot (enc bench, extracted core), as the output sources carry less current at the same
overdrive; the channel draws 4.82 mW at tt against 5.23. The gain at ff_cold rises from 23.19
to 23.74 mV/fC against the 24 of the gain row, as the cells' output conductance falls with their
current.
