# Vilcor

Vilcor is a charge-sensitive amplifier and shaper channel for an X-ray and gamma counting chip
in IHP SG13G2, with sg13_hv devices on 3.3 V. Its 250 ns peaking time is held by common-mode
reference self-tuning, as in "Frequency and Phase Tuning of Continuous-Time Integrated Filters
Using Common-Mode Signals" (Sections II and III): a tone enters both sides of the shaper as a
common-mode signal, the sum of the two biq2 outputs is compared in phase with the tone, and a
binary search of a 5-bit capacitor code brings biq2 to quadrature. No master filter is used.

```
 in --> csa --> s2d --+--> cr_p --> biq1_p --> biq2_p --+--> buffer --> outp, outn
                      +--> cr_n --> biq1_n --> biq2_n --+
 tone --------------------------------------> (g_m0/4) |
   +--> replica summer --> phase_det <-- summer <------+
                               |
                          comparator --> cal_fsm --> code, half --> ten banks
```

The channel is a first cut. It is not yet complete, so it does not yet run as a whole.

## Results

Figures are from the schematic, at tt (3.3 V, 27 C).

| Row | Limit | Figure at tt | Run |
|---|---|---|---|
| csa loop phase margin, 5 pF | 60 deg min | 88.8 deg | `signoff sim signoff/vilcor.toml csa_loop --corner tt`, schematic; the loop gain is the product of two driven copies of the csa, which only approximates it |
| csa 10 to 90 % rise | 10 ns max (budget) | 7.35 ns | same run, schematic |
| csa gain, 20 fC | 5 mV/fC | 4.72 mV/fC | same run, schematic |
| calibration search, decisions from a source | 42 us | 42.3 us | benches/fsm_cosim.sp at tt, schematic with the RTL in d_cosim |
| calibration logic bench | 0 failures | 126 passed, 0 failed | `make logic-test`, Icarus |

Every other row of the specification is open and is listed in signoff/pending with its reason.

## Tools and commands

The sign-off tool `signoff` is required, with ngspice 45, Icarus Verilog 13, tclsh 8.6 with
tcltest and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failed item is on the list of open items.

| Command | Effect |
|---|---|
| `make channel` | builds the logic and runs the channel bench at tt with its figures |
| `make test` | builds the logic, runs the tcltest and Icarus tests and `signoff run` on every configuration (this is what .ci/run calls) |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| top/ | the analog top, the logic's d_cosim wrapper and the channel top |
| rtl/ | cal_fsm in SystemVerilog |
| benches/ | ngspice decks |
| scripts/ | Tcl measurement scripts, with tcltest tests in tests/scripts/ |
| signoff/ | the locked limits, the configuration and the list of open items |
| doc/ | the review table and design notes |
