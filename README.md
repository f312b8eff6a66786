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
is in quadrature at code 13 with the half unit, so that the channel peaks at 250 ns there.

## Results

Every figure below comes from the schematic (no layout exists yet), with `signoff sim
signoff/vilcor.toml BENCH --corner CORNER`, one run each, the estimated wire loads included.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
RESULTS_TABLE

Rows not met, and parts not built, are listed in signoff/pending with their best figure and
reason. The figures are recorded in doc/design_review.rst beside the findings that they cover.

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
| top/ | the analog top, the logic's d_cosim wrapper, the channel top and the tone frequency |
| rtl/ | cal_fsm in SystemVerilog |
| benches/ | ngspice decks |
| scripts/ | Tcl measurement scripts, with tcltest tests in tests/scripts/ |
| signoff/ | the locked limits, the configuration and the list of open items |
| doc/ | the review table and design notes |
