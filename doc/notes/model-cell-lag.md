# Model shaper nodes without the cells' lag

## Symptom

The first model fitted each shaper node's capacitance and conductance to its own current balance
over 0.5 to 5 MHz, with the cells' currents taken as real multiples of their inputs. At tt on the
extracted core (the bench run directly with the header and netlist that signoff wrote at tt) it
peaked at 249.6 ns against 252.5 ns on the transistors (1.16 %). Node by node,
the model's biq1 and biq2 ran 5 to 7 % above the transistors' gain at low frequency and led them
in phase above 2.5 MHz.

## Cause

A triode cell's output current lags its inputs by about 3 ns (the A_V loop and the cascode), a
few degrees at the tone. Fitted without it, that lag reads as a negative conductance that grows
with frequency, so the fit took a loss too small for DC and a Q too high for the band.

## Fix

Each node's driving current passes one pole (lag_*) in the model, fitted per node by a search
over 0 to 20 ns. The fitted lags come out at 2.7 to 4.5 ns on every biquad node and 0.9 to 1.0 ns
on biq2's inverter, and they cut the fit's residual about a hundredfold. With the s2d and buffer
poles and the node fits taken over 0.25 to 3 MHz, where the shaped pulse has its energy, the
model peaks at 251.7 ns against 252.5 ns (0.31 %, model bench at tt, extracted core).
