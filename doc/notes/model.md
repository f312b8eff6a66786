# Verilog-A model of the channel

model/vilcor.va holds the channel as its equations, in continuous-time Verilog-A that OpenVAF
compiles for ngspice. The model bench (scripts/model.tcl, bench `model`) compiles it in its own
run folder, takes every parameter from transistor runs at the corner it runs at, and compares
the model's peaking time with the transistor channel's at the same code.

## Equations

| Block | Model |
|---|---|
| csa | charge gain gain_q (V/C), one feedback pole tau_f, two equal rise poles tau_r, and a second-order compression of the output |
| s2d | gains s2d_p and s2d_n, one pole on each side |
| cr | the bank k (C0 + code Cu + half Cu/2) in series into a 1/g_m load of ratio r_cr |
| biq1, biq2 | three cells a side (input with loss and feedback, integrator, inverter), each a sum of w/l ratios times the unit transconductance gu, with the cell's current one pole (lag) behind its inputs, into the node's bank and its own parasitic capacitance and conductance |
| buffer | differential gain and one pole |

Every bank takes the same code and half unit. A bank of scale k (3 in cr, 2 in biq1, 1 in biq2)
holds k times every unit. The w/l ratios, the fixed unit counts (26 in cr and biq1, 16 in biq2,
whose drawn wiring stands for the other 10) and the scales are read from the netlist
that signoff gives the bench, and the bench stops if the wiring differs from what the model assumes.

## Parameters from the transistors

| Run | What it gives |
|---|---|
| the .ac search of the enc bench | the code at which biq2 is in quadrature at the tone |
| .ac of the analog channel at that code, half unit on | gu from the cr's 1/g_m load, Cu and the half unit from their currents, the s2d and buffer poles and gains, and each shaper node's parasitic capacitance, conductance and lag, fitted to its own current balance over the shaper's band |
| two csa steps in the analog channel | charge gain, compression, feedback time constant and rise |

The pulse of the transistor channel (20 fC through the 100 fF test capacitor, 5 ns edges, code
on DC sources through 50 ohm) and the same pulse on the model give tpeak_transistor_ns and
tpeak_model_ns, from the 50 % point of the injection edge to the differential peak.

## What the model leaves out

The model is linear after the csa. Slewing, the bank switches' on-resistance and the off plates'
behaviour under large swings, the tone path, the calibration loop, noise and the supplies are
not in it. The csa's feedback decays with the time constant of a 20 fC pulse at every amplitude.
A fault that acts only on large signals therefore moves the transistors and not the model: the
planted fault in the s2d's p follower source (tests/faults/s2d_follower_source.patch) slews the
p output and gives 4.4 to 6.4 % over the five corners (faults check of the final sign-off run,
extracted core), where the clean design gives at most 0.51 %.

## Figures

| Run | Corner | Code | Transistor (ns) | Model (ns) | Error |
|---|---|---|---|---|---|
| `signoff sim signoff/vilcor.toml model --corner tt` (build/model/bench, extracted core) | tt | 11 | 252.5 | 251.7 | 0.31 % |
| `signoff sim signoff/vilcor.toml model --corner ss_hot,ff_cold` (extracted core) | ss_hot | 3 | 254.9 | 254.3 | 0.24 % |
| the same run | ff_cold | 23 | 250.3 | 249.0 | 0.51 % |
| `signoff sim signoff/vilcor.toml model --corner ss_cold,ff_hot` (extracted core) | ss_cold | 5 | 251.9 | 250.8 | 0.45 % |
| the same run | ff_hot | 21 | 255.9 | 255.0 | 0.32 % |

The long records run on the model with the parameters of the tt bench: `make model-linearity`
writes doc/model-linearity.md (0 to 50 fC in 1 fC steps) and `make model-pileup` writes
doc/model-pileup.md (six 50 fC pulses at 10 to 60 us spacing, design review R9). In the tt
bench run the model's 20 fC peak is 418.6 mV against 410.2 mV on the transistors (2.1 % high),
and the record's gain is 21.08 mV/fC against 20.20 mV/fC from the channel bench. The record's
nonlinearity (0.19 %) leaves out the shaper's large-signal behaviour, which the channel bench's
inl row judges on the transistors.
