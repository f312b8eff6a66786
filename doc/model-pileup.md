# Model pile-up

The Verilog-A model of the channel at code 11 with the half unit on, its
parameters from the model bench at tt, takes six 50 fC pulses at each spacing. The csa level is
the mean of the model's csa output over 0.05 to 0.25 us before a pulse, above its rest. The peak
of outp minus outn is taken above the output over the same window, and its error is that of the
sixth pulse against the first. The csa's feedback is linear in the model, with the time constant
of a 20 fC pulse. These are model figures.

| Spacing (us) | Rate (kHz) | csa before pulse 2 (mV) | csa before pulse 6 (mV) | First peak (mV) | Sixth peak (mV) | Peak error (%) |
|---|---|---|---|---|---|---|
| 10 | 100.0 | 0.1555 | 0.1556 | 1054.04 | 1054.09 | +0.0045 |
| 15 | 66.7 | 0.0036 | 0.0036 | 1054.04 | 1054.04 | -0.0000 |
| 20 | 50.0 | 0.0001 | 0.0001 | 1054.04 | 1054.04 | -0.0001 |
| 30 | 33.3 | 0.0000 | 0.0000 | 1054.04 | 1054.04 | -0.0001 |
| 40 | 25.0 | 0.0000 | 0.0000 | 1054.04 | 1054.04 | -0.0001 |
| 60 | 16.7 | 0.0000 | 0.0000 | 1054.04 | 1054.04 | -0.0001 |
