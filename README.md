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

The tone runs at 2.85 MHz (top/tone.spice). There the drawn core's biq2 is in quadrature at code
14.45 at tt (final sign-off run), and at codes 5.29 to 27.98 at the crossings of the passives
against the devices (`signoff sim sweeps/crossings.toml quadrature`), so the bank keeps codes in
hand at each end (quadrature bench, extracted core). The channel at tt calibrates on code 14 and
peaks at 248.4 to 254.5 ns over 2 to 50 fC.

## Results

The figures below come from the `signoff run` of .ci/run on a clean clone with the tone at
2.85 MHz and the shaper's output sources at 9 um a square of input (about 65 minutes on 8 cores,
against the 30 minutes that CI aims at; the chain bench's 20 samples take about 6.5 minutes
each). In that run sample 19 of the chain bench stopped on a time step too small at vdd, which is
listed in signoff/pending (doc/notes/chain-timestep.md). The figures are over the five corners of the limits file: signoff/vilcor.toml simulates the extracted
core (biq2_p, biq2_n, their banks, the summer and the replica summer) with the schematics of the
other blocks and their estimated wire loads, and signoff/core.toml judges the drawn core alone.
The first sixteen rows are the specification's, the rest the project's own. The ENC is an
estimate from .noise. Rows marked as mismatch runs hold over 20 fixed-seed samples at tt.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| ENC, 5 pF and 1 nA, extracted core | 400 e- max | 494 e- | 607 e- at ss_hot (not met) | enc |
| peaking time after calibration, extracted core, worst of 2 to 50 fC | 237.5 to 262.5 ns | 254.5 ns | 242.3 ns at ff_cold, 257.6 ns at ss_hot | channel |
| calibration time after reset release | 50 us max | 42.5 us | 42.5 us at every corner | channel |
| nonlinearity, 0 to 50 fC | 1 % max | 0.29 % | 0.52 % at ff_hot | channel |
| tone residue, 50 mV tone, 20 mismatch samples, extracted core | 2 mV max | 1.01 mV | mismatch run at tt | residue |
| power, both supplies | 6 mW max at tt | 4.86 mW | | channel |
| channel gain | 18 to 22 mV/fC at tt, 16 to 24 over corners | 20.92 mV/fC | 18.17 at ss_hot, 23.84 at ff_cold | channel |
| csa loop phase margin, 5 pF | 60 deg min | 71.3 deg | 70.4 deg at ss_cold | csa_loop |
| A_V loop phase margin | 45 deg min | 81.6 deg | 80.9 deg at ff_hot | gm_loop |
| bias start-up after the supply ramp, analog top loaded, 1 us and 1 ms ramps | 10 us max | 7.46 us | 9.37 us at ss_hot | startup |
| model peaking time against transistors, extracted core | 3 % max | 0.32 % | 0.57 % at ff_cold | model |
| logic bench failures | 0 max | 0 of 208 checks | | logic |
| outputs unknown after reset | 0 max | 0 in 1859 samples | | logic |
| setup slack, slow and fast, 5 % derate | 0 ns min | 49.05 ns | | flow |
| hold slack, slow and fast, 5 % derate | 0 ns min | 0.104 ns | | flow |
| routing violations | 0 max | 0 | | flow |
| calibrated code (design review R2) | 2 to 29 | 14 | 6 at ss_hot, 24 at ff_cold | channel |
| quadrature code, .ac, half unit off | 3 to 29 | 14.45 | 6.96 at ss_hot, 24.47 at ff_cold | quadrature |
| csa 10 to 90 % rise | 10 ns max | 7.43 ns | 8.16 ns at ss_hot | csa_loop |
| nominal tone at the shaper outputs, extracted core | 0.5 mV max | 0.180 mV | 0.229 mV at ff_cold | tone |
| V_DS spread over one shaper side | 1 % max | 0.086 % | 0.348 % at ss_cold | gm_loop |
| lowest off bank plate in biq1 over the pulses (design review R6) | 0 V min | 0.52 V | 0.47 V at ff_cold | channel |
| g_m servo loop phase margin, extracted core | 45 deg min | 97.8 deg | 89.3 deg at ff_hot | servo_loop |
| detector systematic offset | 0.7 deg max | 0.030 deg | 0.062 deg at ss_cold | phase_det |
| calibration chain, flip of the strobed decision, mean plus and minus three sigma of 20 mismatch samples | 0.5 deg max | -0.785 deg over 19 samples (not met) | mismatch run at tt | chain |
| comparator decision 0.5 deg either side of quadrature, 20 mismatch samples | right in every sample | wrong in sample 2, sample 19 stopped (not met) | mismatch run at tt | chain |
| buffer CMRR at the tone, 20 mismatch samples | 50 dB min | 52.6 dB | mismatch run at tt | buffer |
| buffer differential gain | 0.98 to 1.02 | 1.0000 | 1.0001 at ss_cold | buffer |
| buffer phase margin, 1 pF | 60 deg min | 71.7 deg | 65.2 deg at ff_hot | buffer |
| level shifter static current | 10000 pA max | 3.6 pA | 561 pA at ff_hot | level_up |

The nonlinearity figures come from one pulse a charge in the channel bench's train with the tone
on, and the tone's phase at each pulse moves its peak. The channel bench also prints, at tt, ss_cold, ss_hot, ff_cold and ff_hot: the common-mode tone
at the biq2 outputs after calibration (23.8, 24.7, 25.1, 22.8 and 23.1 mV), and the output
baseline 5 us after a 100 mV supply step toward mid-range (4.7, -25.2, -129.0, 2.0 and 4.7 mV).
The drawn core alone (signoff/core.toml, extracted) keeps biq2 within 45 degrees of quadrature
at code 14 (-106.2 degrees at ss_hot at 2.85 MHz), its two sides' tone transfers within 0.35 %,
every carry step of bits 1 to 4 within 6.7 % of the local step and its half unit at 0.51 of a step; its
planted layout fault (one side's bit-4 plate joined to its bit-3 plate) reads 23.9 to 31.2 % and
is caught. The core covers 155940 um2. With the tone moved to 2.745 MHz, so that quadrature falls just under
code 16, the channel calibrates on code 15 and peaks at 247.0 ns scaled to 2.85 MHz, against
247.1 ns on code 13 at 2.85 MHz (make bit4, doc/bit4-transition.md, on the circuits before the
shaper's output sources moved to 9 um a square of input). The sweeps outside CI are recorded in doc/crossings.md, doc/mismatch.md
and doc/recal.md, from earlier circuits except the section of doc/crossings.md on the crossings
of the passives, which runs the present channel; the
comparator's own offset over 20 samples (0.58 mV, 1 sigma, schematic) is in
doc/notes/comparator-offset.md.

In the same run signoff/vilcor.toml catches its three planted faults: the csa's compensation
capacitor drawn a quarter of its area (row csa_pm), the s2d p follower's source drawn a twentieth
of its width, which slews on every pulse while the model does not (row model_tpeak), and
cal_fsm strobing on cycle 2 of a trial (row logic_bench). The datasheet, doc/datasheet.md,
gives the pins, the calibration's timing, the tone source and the figures over the five corners
with their plots.

Rows not met, and parts not built, are listed in signoff/pending with their best figure and
reason. The figures are recorded in doc/design_review.rst beside the findings that they cover.

## Tools and commands

The sign-off tool `signoff` is required, with ngspice 45, Icarus Verilog 13, tclsh 8.6 with
tcltest, Magic 8.3, OpenVAF, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under
FLOW_HOME, KLayout's Python module (PYTHON_EXE) and the IHP SG13G2 kit under PDK_ROOT.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list of open items.

| Command | Effect |
|---|---|
| `make channel` | builds the logic and runs the channel bench at tt with its figures |
| `make model` | compiles the Verilog-A model into build/model/vilcor.osdi with OpenVAF |
| `make model-linearity` | runs the model bench at tt, then the model from 0 to 50 fC in 1 fC steps, outside CI, and writes doc/model-linearity.md |
| `make model-pileup` | the same parameters, six 50 fC pulses at 10 to 60 us spacing, outside CI, and writes doc/model-pileup.md |
| `make plots` | draws the datasheet plots in doc/plots/ from the run folders of a whole sign-off run (PLOT_RUNS, build/signoff/vilcor/spec by default), in a Python environment of its own with matplotlib |
| `make layout` | draws the core with Magic into build/layout/core.gds |
| `make layout-picture` | renders doc/core_layout.png from that GDS |
| `make test` | builds the logic, runs the tcltest and Icarus tests and `signoff run` on every configuration (this is what .ci/run calls) |
| `make crossings` | runs the block benches at the crossings of the supply, temperature and passive ranges, and the quadrature and channel benches at the four crossings of the passives, outside CI, and writes doc/crossings.md |
| `make mismatch` | runs the whole channel on a few fixed-seed mismatch samples, outside CI, and writes doc/mismatch.md and doc/recal.md |
| `make bit4` | runs the channel at tt with the tone at 2.75 MHz, so that quadrature falls just under code 16, outside CI, and writes doc/bit4-transition.md |
| `make comparator` | runs the comparator's offset over 20 fixed-seed samples and its kick at every corner, outside CI, and writes doc/comparator.md |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| top/ | the analog top, the logic's d_cosim wrapper, the channel top and the tone frequency |
| rtl/ | cal_fsm in SystemVerilog |
| model/ | the channel in Verilog-A |
| flow/ | cal_fsm through the stock OpenROAD flow: configuration, constraints and the bench script |
| benches/ | ngspice decks |
| scripts/ | Tcl measurement scripts, with tcltest tests in tests/scripts/ |
| layout/ | the Magic script that draws the core, and the GDS and picture scripts |
| signoff/ | the locked limits, the configurations and the list of open items |
| sweeps/ | configurations of the crossing and mismatch runs kept outside CI |
| tests/ | tcltest tests of the scripts, the Icarus benches and the planted faults |
| doc/ | the datasheet, the review table, the model's records and design notes |
