# Vilcor

Vilcor is a charge-sensitive amplifier and shaper channel for an X-ray and gamma counting chip
in IHP SG13G2, with sg13_hv devices on 3.3 V. A 5 pF detector's charge becomes a semi-Gaussian
pulse of 20 mV/fC that peaks 250 ns after the charge arrives. The peaking time is held by
common-mode reference self-tuning, as in "Frequency and Phase Tuning of Continuous-Time
Integrated Filters Using Common-Mode Signals" (Sections II and III): a tone enters both sides of
the shaper as a common-mode signal, the sum of the two biq2 outputs is compared in phase with the
tone, and a binary search of a 5-bit capacitor code brings biq2 to quadrature. No master filter
is used.

```
 in --> csa --> s2d --+--> cr_p --> biq1_p --> biq2_p --+--> buffer --> outp, outn
                      +--> cr_n --> biq1_n --> biq2_n --+
 tone ---------------------------------------> (g_m0/4) |
   +--> replica summer --> phase_det <-- summer <-------+
                               |
                          comparator --> cal_fsm --> code, half --> ten banks
```

The tone runs at 2.72 MHz (top/tone.spice), the frequency at which biq2 of the channel at tt
is in quadrature between codes 13.5 and 14.5, so that the calibration ends on code 14 and the
channel peaks within 1 % of 250 ns there.

## Results

Every figure below comes from the schematic, from one `signoff run signoff/vilcor.toml` over the
five corners of the limits file, with the estimated wire loads. The core is drawn and signed off
on its own (signoff/core.toml, doc/notes/core-layout.md), but the channel benches do not use its
extracted netlist yet. The first eleven rows are the specification's, the rest the
project's own. The ENC is an estimate from .noise.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| ENC, 5 pF and 1 nA | 400 e- max | 859 e- | 1029 e- at ss_hot (not met) | enc |
| peaking time after calibration | 237.5 to 262.5 ns | 252.5 ns | 248.1 ns at ff_cold, 258.3 ns at ss_hot | channel |
| calibration time after reset release | 50 us max | 42.5 us | 42.5 us at every corner | channel |
| nonlinearity, 0 to 50 fC | 1 % max | 0.96 % | 2.59 % at ff_hot (not met) | channel |
| tone residue, 50 mV tone, 20 mismatch samples | 2 mV max | 1.37 mV | at tt only | residue |
| power, both supplies | 6 mW max at tt | 3.56 mW | | channel |
| channel gain | 18 to 22 mV/fC at tt, 16 to 24 over corners | 18.89 mV/fC | 15.56 mV/fC at ss_hot (not met) | channel |
| csa loop phase margin, 5 pF | 60 deg min | 86.5 deg | 83.8 deg at ss_cold | csa_loop |
| A_V loop phase margin | 45 deg min | 59.3 deg | 54.1 deg at ss_cold | gm_loop |
| bias start-up after a 1 ms ramp | 10 us max | 63.2 us | 65.7 us at ss_cold (not met) | startup |
| model peaking time against transistors | 3 % max | no model yet | | |
| calibrated code (design review R2) | 2 to 29 | 14 | 5 at ss_hot, 27 at ff_cold | channel |
| detector systematic offset | 0.7 deg max | 0.006 deg | 0.043 deg at ss_hot | phase_det |
| csa 10 to 90 % rise | 10 ns max | 7.27 ns | 8.79 ns at ss_hot | csa_loop |
| nominal tone at the shaper outputs | 0.5 mV max | 0.038 mV | 0.066 mV at ff_cold | tone |
| g_m servo loop phase margin | 45 deg min | 105.1 deg | 93.7 deg at ff_cold | servo_loop |
| V_DS spread over one shaper side | 1 % max | 0.012 % | 0.028 % at ff_cold | gm_loop |
| buffer CMRR at the tone, 20 mismatch samples | 50 dB min | 59.4 dB | at tt only | buffer |
| buffer differential gain | 0.98 to 1.02 | 1.0014 | 1.0015 at ss_hot | buffer |
| buffer phase margin, 1 pF | 60 deg min | 71.5 deg | 67.0 deg at ff_hot | buffer |

Rows not met, and parts not built, are listed in signoff/pending with their best figure and
reason. The figures are recorded in doc/design_review.rst beside the findings that they cover.

## Tools and commands

The sign-off tool `signoff` is required, with ngspice 45, Icarus Verilog 13, tclsh 8.6 with
tcltest, Magic 8.3, KLayout's Python module (PYTHON_EXE) and the IHP SG13G2 kit under PDK_ROOT.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list of open items.

| Command | Effect |
|---|---|
| `make channel` | builds the logic and runs the channel bench at tt with its figures |
| `make layout` | draws the core with Magic into build/layout/core.gds |
| `make layout-picture` | renders doc/core_layout.png from that GDS |
| `make test` | builds the logic, runs the tcltest and Icarus tests and `signoff run` on every configuration (this is what .ci/run calls) |
| `make crossings` | runs the block benches at the crossings of the supply, temperature and passive ranges, outside CI, and writes doc/crossings.md |
| `make mismatch` | runs the whole channel on a few fixed-seed mismatch samples, outside CI, and writes doc/mismatch.md and doc/recal.md |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| top/ | the analog top, the logic's d_cosim wrapper, the channel top and the tone frequency |
| rtl/ | cal_fsm in SystemVerilog |
| benches/ | ngspice decks |
| scripts/ | Tcl measurement scripts, with tcltest tests in tests/scripts/ |
| layout/ | the Magic script that draws the core, and the GDS and picture scripts |
| signoff/ | the locked limits, the configurations and the list of open items |
| sweeps/ | configurations of the crossing and mismatch runs kept outside CI |
| tests/ | tcltest tests of the scripts, the Icarus bench and the planted faults |
| doc/ | the review table and design notes |
