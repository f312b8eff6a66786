# Residue bench without a settled operating point

## Symptom

In a whole `signoff run signoff/vilcor.toml` on the schematic, 3 of the 20 mismatch samples of
the residue bench stopped with "Transient op failed, timestep too small", so the row had no
figure. The earlier runs of the same bench had passed only through ngspice's transient
fallback, which the sign-off report noted.

## Cause

The bench was an .ac run at the tone on the operating point of the whole channel with hold low.
Under mismatch Newton's iteration, gmin stepping and source stepping all failed (the nominal
channel converges at once), and ngspice fell back to a 10 us transient that starts every node at
0 V. With hold low nothing resets the csa, whose input node settles through its feedback device
in about 60 us and whose filtered bias gates settle in about 30 us, so the fallback ended on
states that the channel never has: on one sample, depending only on the fallback's step and
ramp settings, the csa output at 1.06, 1.22 or 3.30 V and its input as low as -2.4 V, or the
sink's gate at 0.83 V against 1.67 V. The residue of that one sample then read 1.16, 1.35 or
1.43 mV, and on some samples the fallback itself failed.

## Fix

The residue bench (benches/residue.sp) is now a transient of the channel as the product starts
it: the supplies ramp in 2 us, hold is high until 8 us and falls with a 2 ns edge, and the tone
runs from the start. The in-phase and quadrature parts of the differential output are
integrated over 16 whole tone periods from 16 us, and the residue is their magnitude. The csa
then rests where a settled operating point puts it (output 2.666 V, input 7.8 mV below it, the
1 nA leakage through the feedback device). Sample 1 gives 1.369 mV and sample 2 0.293 mV
(ngspice on copies of the signoff decks, schematic). Each sample takes about 2 minutes.
