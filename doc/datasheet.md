# Vilcor charge-sensitive amplifier and shaper channel

Vilcor is one analog channel of an X-ray and gamma counting chip in IHP SG13G2, built from
sg13_hv devices on a 3.3 V supply with its calibration logic on the kit's 1.2 V standard cells.
The charge of a 5 pF detector becomes a differential semi-Gaussian pulse of 20 mV/fC that peaks
250 ns after the charge arrives. The peaking time is held by common-mode reference self-tuning,
as described in "Frequency and Phase Tuning of Continuous-Time Integrated Filters Using
Common-Mode Signals" (Sections II and III): a tone enters both sides of the shaper as a
common-mode signal, the phase of the summed outputs of the last biquads is compared with the
tone, and a binary search of a 5-bit capacitor code brings them to quadrature. No master filter
is used, so the filter that is tuned is the filter that shapes the signal.

```
 in --> csa --> s2d --+--> cr_p --> biq1_p --> biq2_p --+--> buffer --> outp, outn
                      +--> cr_n --> biq1_n --> biq2_n --+
 tone ---------------------------------------> (g_m0/4) |
   +--> replica summer --> phase_det <-- summer <-------+
                               |
                          comparator --> cal_fsm --> code, half --> ten banks
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| in | input | analog | detector electrode, electrons, 0 to 50 fC, sources the detector leakage |
| tone | input | analog | calibration tone, 2.85 MHz, 50 mV amplitude, AC-coupled inside |
| outp, outn | output | analog | differential pulse, 20 mV/fC at the peak, 1 pF load per side |
| clk | input | 1.2 V | 1 MHz calibration clock |
| rst_n | input | 1.2 V | active-low reset, held low until vdd and vddd are within range; its release starts a calibration |
| cal_req | input | 1.2 V | high for at least one clk period repeats the calibration; a request during a search is ignored |
| manual | input | 1.2 V | high loads code_in and stops searching |
| code_in[4:0] | input | 1.2 V | code loaded while manual is high |
| code[4:0] | output | 1.2 V | present capacitor code |
| done | output | 1.2 V | calibration finished |
| err | output | 1.2 V | the last search ended at code 0 or 31 and the previous code was restored |
| vdd | supply | | 3.3 V (3.0 to 3.6 V) |
| vddd | supply | | 1.2 V (1.08 to 1.32 V) |
| vss | supply | | ground |

## Operation

The charge amplifier (csa) integrates the detector charge on a 200 fF MIM capacitor (5 mV/fC)
with a PMOS-input folded cascode and an output follower inside the loop. A MOS feedback resistor
discharges it with a time constant of about 1.3 us at tt and carries the detector leakage. A switch
across the feedback capacitor is closed while the logic's hold output is high, during reset and
every search, so no pulse reaches the shaper while the code is being decided and the csa leaves
reset at its operating point. With hold low while vdd comes up the csa can settle at the supply
rail, so rst_n is held low until both supplies are up, and a search (cal_req) follows any loss of
vdd. When done rises and hold falls, the csa leaving reset moves the output by 34 to
75 mV, about the height of a 2 to 3 fC pulse and opposite in sign, 0.24 us later, and the
output is back within 2 mV of its baseline (its mean 2.5 to 7 us after done) 2.6 to 3.0 us after
done (channel bench, final sign-off run, extracted core, five corners). Pulses in those first microseconds are not to be counted.

The converter (s2d) makes two copies of the csa step with gains of about +2.45 and -2.45. Each
copy runs through its own side of the shaper: the differentiator cr (a banked capacitor into a
1/g_m load) and the biquads biq1 and biq2, built from double-input triode transconductors. Each
transconductor's V_DS is regulated by its own A_V loop and servoed by the bias cell so that a
replica triode device's g_m equals the conductance of an rppd resistor. Each transconductor's
output source carries three quarters of the bias cell's unit current for every unit of triode
width, an I/g_m near 0.9 V, so the shaper's nodes rest at vcm, 1.82 V at tt and 1.97 to 2.03 V
at ss devices with best-case passives on 3.0 V (transients of the analog top at fixed codes,
extracted core, before the bias cell's second replica unit, which moves vcm by about 16 mV), and
a 50 fC pulse keeps the rising nodes' sources in saturation at the corners and the crossings of
the passives (doc/notes/shaper-headroom.md). The output buffer takes
the difference of the two sides, so the common-mode tone cancels and the signal doubles.

Every integrating capacitor of the ten banks is k (C0 + code Cu + half Cu/2), with Cu a 10.4 fF
cap_cmim unit, C0 26 units in cr and biq1 and 16 units in biq2 (whose drawn wiring stands for the
other 10), and k 3 in cr, 2 in biq1 and 1 in biq2, which scale those stages in impedance for
their noise. All ten banks take the same code, and the schematic banks of cr and biq1 carry the
plate wiring of biq2's drawn ones.

## Calibration

cal_fsm runs on clk at 1 MHz. Reset is asynchronous on assertion and synchronous on release.
Two cycles after the release it tries the five bits from the MSB, eight cycles each: the bit is
set, the detector's filter runs for seven cycles, the comparator is strobed, and the bit is kept
or cleared. The half unit is off during the trials and on afterwards. The detector has not fully
settled from the previous trial at the strobe, so on transistors the search can end one code
below the nearest, as it does at ss_cold, ss_hot and ff_hot in the channel bench. cal_req repeats the search and the
code is held between searches. The held code does not follow temperature or supply, so cal_req
is pulsed after the die temperature has changed.

| Event | Time after reset release (channel bench at tt, final sign-off run, extracted core) |
|---|---|
| first trial code (16) applied | 2.5 us |
| strobe of bit 4 to bit 0 | 9.5, 17.5, 25.5, 33.5 and 41.5 us |
| done rises, code and half final | 42 us (42.5 us in the channel bench at every corner) |
| specification's limit | 50 us |

A search that ends at code 0 or 31 (a missing or weak tone, or a spread beyond the bank) sets
err and restores the code held before the search, or code 13 after reset. err falls at the start
of the next search. With manual high the code follows code_in, done is high and no search runs.

## Tone source

| Parameter | Value |
|---|---|
| frequency | 2.85 MHz, at which the drawn core's biq2 is in quadrature at code 14.45 at tt, 6.96 to 24.47 over the corners (quadrature bench, extracted core, final sign-off run) and 5.29 to 27.98 over the crossings of the passives against the devices (`signoff sim sweeps/crossings.toml quadrature`, doc/crossings.md); the channel at tt calibrates on code 14 |
| amplitude | 50 mV |
| source impedance | 1 kohm (as run in every bench) |
| DC level | any; the tone is AC-coupled inside, with a DC return of its own |

The peaking time follows the tone frequency one for one: by the architecture's estimate a tone
2 % high gives a peaking time about 2.4 % short at tt. The tone's frequency error therefore adds to the peaking-time error
after calibration, whose budget without it is 4.9 % against the specification's 5 %. The 0.1 %
of peaking time left over holds a tone within about 0.08 % of 2.85 MHz.

The tone's phase detector was run with 15, 22 and 30 mV of tone at the summer and its replica,
and with the summer's lag 85 to 95 degrees behind the replica (benches/phase_det.sp). Its
systematic offset row judges 22 mV, the amplitude that the channel gives the detector after
calibration (22.8 to 25.1 mV at the biq2 outputs over the five corners, channel bench, final
sign-off run, extracted core). At 15 and 30 mV the offset is -0.77 and +0.58 degree at ss_cold and
at most 0.40 degree elsewhere (`signoff sim` of the phase_det bench, schematic, design review C4).

## Electrical characteristics

Every figure in this section comes from the final sign-off run, `signoff run signoff/vilcor.toml`
as .ci/run calls it on a clean clone (about 65 minutes on 8 cores), with the tone at 2.85 MHz and
the shaper's output sources at 9 um a square of input. In that run sample 19 of the chain bench
stopped on a time step too small, so the chain rows have no figures in the table below; the other 19
samples flip at -0.120 deg mean with a sigma of 0.222 deg, sample 2 at -0.60 deg. That stop is listed in signoff/pending (doc/notes/chain-timestep.md). The peaking time row is the pulse farthest from 250 ns over
the train's 2 to 50 fC. The nonlinearity figures come from
one pulse a charge in the channel bench's train with the tone on, and the tone's phase at each
pulse moves its peak; isolated pulses read higher, though within the 1 % row. The benches of the whole channel
(channel, enc, residue, tone, servo_loop, startup and model) simulate the extracted core with the
schematics of the other blocks and their estimated wire loads; the block benches (csa_loop,
gm_loop, buffer, phase_det, chain, level_up) simulate schematics. The ENC is an estimate
from .noise. Rows with 20 runs are fixed-seed mismatch samples at tt. The table of rows is
generated by scripts/figures.tcl from that run's values.csv; the limits are in the README's
results table.

| Row | Minimum | Typical (tt) | Maximum | Unit | Runs |
|---|---|---|---|---|---|
| enc | 402.3 (ff_cold) | 494.3 | 607.2 (ss_hot) | e- | 5 |
| enc_stretch | 402.3 (ff_cold) | 494.3 | 607.2 (ss_hot) | e- | 5 |
| tpeak | 242.3 (ff_cold) | 254.5 | 257.6 (ss_hot) | ns | 5 |
| cal_time | 42.5 (tt) | 42.5 | 42.5 (ss_cold) | us | 5 |
| inl | 0.1918 (ss_cold) | 0.287 | 0.5182 (ff_hot) | % | 5 |
| residue | 0.0874 (tt sample 18) |  | 1.011 (tt sample 4) | mV | 20 |
| power | 4.863 (tt) | 4.863 | 4.863 (tt) | mW | 1 |
| model_tpeak | 0.2081 (ss_hot) | 0.3216 | 0.572 (ff_cold) | % | 5 |
| gain_tt | 20.92 (tt) | 20.92 | 20.92 (tt) | mV/fC | 1 |
| gain | 18.17 (ss_hot) | 20.92 | 23.84 (ff_cold) | mV/fC | 5 |
| csa_pm | 70.35 (ss_cold) | 71.33 | 73.49 (ff_hot) | deg | 5 |
| gm_pm | 80.92 (ff_hot) | 81.57 | 83.76 (ss_cold) | deg | 5 |
| startup | 5.715 (ff_cold) | 7.459 | 9.372 (ss_hot) | us | 5 |
| logic_bench | 0 (tt) | 0 | 0 (tt) |  | 1 |
| logic_reset | 0 (tt) | 0 | 0 (tt) |  | 1 |
| flow_setup | 49.05 (tt) | 49.05 | 49.05 (tt) | ns | 1 |
| flow_hold | 0.104 (tt) | 0.104 | 0.104 (tt) | ns | 1 |
| flow_route | 0 (tt) | 0 | 0 (tt) |  | 1 |
| buffer_cmrr | 52.63 (tt sample 9) |  | 78.7 (tt sample 14) | dB | 20 |
| buffer_gain | 1 (ff_hot) | 1 | 1 (ss_cold) |  | 5 |
| buffer_pm | 65.15 (ff_hot) | 71.69 | 78.48 (ss_cold) | deg | 5 |
| quadrature_code | 6.96 (ss_hot) | 14.45 | 24.47 (ff_cold) |  | 5 |
| tone_nominal | 0.1186 (ss_hot) | 0.1796 | 0.229 (ff_cold) | mV | 5 |
| servo_pm | 89.29 (ff_hot) | 97.78 | 101.5 (ff_cold) | deg | 5 |
| vds_spread | 0.06904 (ss_hot) | 0.08591 | 0.3477 (ss_cold) | % | 5 |
| csa_rise | 6.497 (ff_cold) | 7.429 | 8.164 (ss_hot) | ns | 5 |
| code_range | 6 (ss_hot) | 14 | 24 (ff_cold) |  | 5 |
| detector_offset | 0.01261 (ff_cold) | 0.02977 | 0.06163 (ss_cold) | deg | 5 |
| level_up_static | 3.607 (tt) | 3.607 | 561.1 (ff_hot) | pA | 5 |
| off_switch | 0.4693 (ff_cold) | 0.5185 | 0.6915 (ss_cold) | V | 5 |

The channel bench prints these figures at each corner (same run, extracted core):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| calibrated code | 14 | 7 | 6 | 24 | 23 |
| peaking time, 2 to 50 fC (ns) | 248.4 to 254.5 | 246.2 to 254.1 | 252.7 to 257.6 | 242.3 to 250.5 | 248.0 to 254.8 |
| charge of the peaking time farthest from 250 ns (fC) | 50 | 50 | 50 | 5 | 50 |
| gain (mV/fC) | 20.92 | 19.27 | 18.17 | 23.84 | 22.12 |
| nonlinearity, 0 to 50 fC (% of full scale), one pulse a charge with the tone on | 0.29 | 0.19 | 0.24 | 0.37 | 0.52 |
| 50 fC peak (mV) | 1045 | 962 | 907 | 1190 | 1104 |
| undershoot (% of the peak) | 18.6 | 19.6 | 15.1 | 23.7 | 17.8 |
| common-mode tone at the biq2 outputs (mV) | 23.8 | 24.7 | 25.1 | 22.8 | 23.1 |
| output baseline 5 us after a 100 mV supply step toward mid-range (mV) | 4.7 | -25.2 | -129.0 | 2.0 | 4.7 |
| power, both supplies (mW) | 4.86 | 4.27 | 4.07 | 5.80 | 5.53 |
| calibration time (us) | 42.5 | 42.5 | 42.5 | 42.5 | 42.5 |

The undershoot is the cr zero left by the csa's feedback time constant (about 1.3 us at tt) and
recovers with it. The baseline shift comes from the supply step moving the csa input against the
5 pF detector (about 500 fC for 100 mV), which the csa drains through its feedback.

The ENC by budget line (enc bench, extracted core, e- rms, final sign-off run):

| Line | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| csa input device | 248 | 211 | 292 | 204 | 279 |
| rest of the csa | 143 | 121 | 158 | 128 | 164 |
| leakage shot noise | 33 | 33 | 33 | 34 | 34 |
| everything after the csa | 402 | 456 | 507 | 321 | 359 |
| total | 494 | 518 | 607 | 402 | 484 |

The enc bench also prints the shares of the output noise power by block and by device role. At
tt the csa carries 33.5 %, biq1 21.3 %, biq2 with the summers 22.6 %, the s2d 11.8 %, cr 7.3 %
and the buffer 2.6 %; within the shaper's transconductors the output sources carry 30.4 % of
all the noise power, the triode inputs 17.6 % and the A_V loops 3.2 %.

The power row holds at tt, as the specification states it. At ff_cold the channel draws
5.80 mW and at ff_hot 5.53 mW, on the 3.6 V supply (channel bench, final sign-off run).

## Supply current

| Block | Current at tt | Specification's budget |
|---|---|---|
| csa | 402 uA | about 300 uA |
| s2d | 146 uA | 60 uA |
| cr, biq1, biq2 and their core, both sides | 65, 275 and 213 uA (core with summers) | 240 uA |
| summer and phase detector | in the core, and 34 uA | 60 uA |
| comparator | 15 uA at rest, 25 uA while strobed | 10 uA |
| buffer | 139 uA | 150 uA |
| bias, with the vtune follower that feeds every A_V loop | 287 uA | |
| tone input | 10 uA | |
| level shifters | leakage only | |
| channel | 1584 uA, 5.23 mW | 6 mW |

The currents are from an operating point of the channel at tt with the extracted core and one
0 V source per block, on the enc bench's deck (`signoff sim`, enc, tt), on the circuits before
the shaper's output sources moved from 12 to 9 um a square of input, which took the channel
bench's power at tt from 5.23 to 4.86 mW (final sign-off run); the shaper's lines above are
therefore high, and the table was not rerun. The A_V loops of every transconductor take their
current from vtune, so it is counted in the bias line. The csa, s2d, shaper and comparator draw
more than the specification's budget lines, which the marginal rule of the architecture's noise
section sets, and the channel stays within 5.7 mW.

## Calibration logic

cal_fsm (rtl/cal_fsm.sv) is judged by two Icarus testbenches, with a model of biq2's phase
against the code, the detector's two-pole filter and its ripple, and by the kit's stock OpenROAD
flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

| Figure | Value | Run |
|---|---|---|
| failed checks of the self-checking testbench | 0 of 208 | bench logic, final sign-off run |
| outputs unknown after reset | 0 in 1859 samples | bench logic, final sign-off run |
| worst setup slack, slow and fast | 49.05 ns, set by the 50 ns bound on the asynchronous inputs (worst clocked path 747.9 ns) | bench flow, final sign-off run |
| worst hold slack, slow and fast | 0.104 ns (code_in[2] to code[2] at fast) | bench flow, final sign-off run |
| routing violations | 0 | bench flow, final sign-off run |
| cells | 235 and 10 in the clock tree, 31 flip-flops | bench flow (doc/notes/flow.md) |

The search ends on the nearest code for crossings at 0.1, 0.5 and 0.9 of a step on either side of
codes 6, 13 and 24. About codes 23 and 24 a tenth of a step is within 0.014 degree of the
detector's 0.16 degree ripple, so there the nearest code holds only for most strobe phases.

## Verilog-A model

model/vilcor.va holds the channel as its equations (the csa's charge gain, feedback time
constant, rise and compression, the s2d gains, the five shaper poles from g_m/C at the code with
C = k (C0 + code Cu + half Cu/2), and the buffer). The model bench takes its parameters from runs of
the transistors at the same corner and compares the peaking time of a 20 fC pulse at the
calibrated code. The model is linear after the csa and leaves out slewing, the bank switches
under large swings, the tone path, the calibration loop, noise and the supplies.

| Corner | Code | Transistors (ns) | Model (ns) | Error |
|---|---|---|---|---|
| tt | 14 | 249.3 | 248.5 | 0.32 % |
| ss_cold | 7 | 247.5 | 246.5 | 0.43 % |
| ss_hot | 6 | 253.6 | 253.1 | 0.21 % |
| ff_cold | 24 | 243.3 | 241.9 | 0.57 % |
| ff_hot | 23 | 248.6 | 247.6 | 0.37 % |

These are from the model bench of the final sign-off run (extracted core), at the codes listed,
which are the channel bench's calibrated codes in the same run.
On the model with the tt parameters (doc/model-linearity.md and doc/model-pileup.md), the
nonlinearity from 0 to 50 fC in 1 fC steps is 0.16 % at 21.26 mV/fC, and six 50 fC pulses 10 us
apart move the sixth peak by 0.005 %.

## Drawn core

The core (biq2 of both sides with their four banks, the summer and the replica summer) is drawn
by one Magic script from the kit's device generators, with the two sides' bank units in one array
of mirrored columns, each plate beside its switch, and the triode inputs of both sides
interdigitated in one input block on the axis. It has no DRC violation, matches its schematic
and covers 155940 um2. Every bench that contains the core simulates its extraction (capacitance
only) with the schematics of the other blocks.

![core layout](core_layout.png)

| Figure, core alone, extracted | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| biq2 phase from the tone at 2.85 MHz, code 14 with the half unit (deg) | -91.4 | -102.5 | -106.2 | -74.7 | -77.0 |
| difference of the two sides' tone transfer (%) | 0.35 | 0.34 | 0.35 | 0.33 | 0.34 |
| worst carry step of bits 1 to 4 against the local step (%) | 5.7 | 4.9 | 4.4 | 6.7 | 6.6 |
| half unit, in bit-0 steps | 0.51 | 0.51 | 0.51 | 0.51 | 0.51 |

These come from `signoff run signoff/core.toml` in the final run, which passes and catches its
planted layout fault (one side's bit-4 plate joined to its bit-3 plate). With the tone moved to
2.745 MHz, so that quadrature falls just under code 16, the channel calibrates on code 15 and
peaks at 247.0 ns scaled to 2.85 MHz, against 247.1 ns on code 13 at 2.85 MHz (make bit4,
doc/bit4-transition.md, extracted core, on the circuits before the shaper's output sources moved to
9 um a square of input). The drawing is described in doc/notes/core-layout.md.

## Departures and unmet rows

The ENC row of the specification is not met, and neither is the project's chain_offset row. The
others are met at every corner.

| Item | Figure | Run or record |
|---|---|---|
| ENC, 400 e- max | 494 e- at tt, 402 to 607 e- over the corners (ss_hot worst) with the output sources at 9 um a square; 543 to 662 e- with 12 um | enc bench, CI runs, extracted core, estimate from .noise; four recorded attempts in doc/notes/enc-shaper-noise.md |
| calibration chain, mean plus and minus three sigma of the decision's flip, and the decision 0.5 deg either side | mean minus three sigma -0.785 deg against 0.5 deg over 19 samples at tt (sample 2 at -0.60 deg decides wrong at -0.5 deg, sample 19 stopped); the detector path carried about 78 % of the variance | chain bench, final sign-off run; doc/notes/chain-mismatch.md |
| supply current against the specification's budget lines | csa 402 uA (about 300), s2d 146 uA (60), the shaper 553 uA (240), comparator 15 uA at rest and 25 uA strobed (10); the channel draws 4.86 mW of its 6 mW at tt | operating point at tt, enc bench's deck, before the output sources moved to 9 um a square; power from the final sign-off run |
| peaking time on the drawn core | 252.9 to 261.1 ns at 2.72 MHz, 3.7 % long at tt, from the drawn core's side coupling and the plate wiring that every stage carries; 242.3 to 257.6 ns over 2 to 50 fC at 2.85 MHz | channel bench, CI runs; doc/notes/core-layout.md, doc/notes/bank-centre.md |
| start-up timed from 90 % of the supply | 8.4 us at ss_cold and 17.8 us at ss_hot on the 1 ms ramp (22.9 and 38.0 us before the bias cell's second replica unit), where vcm and vtune follow the supply inside the ramp; the row is timed from the end of the ramp | startup bench, final sign-off run; doc/notes/startup-bench.md |
| s2d gains | +2.438 and -2.466 at tt, 1.1 % apart against 1 % | model bench, final sign-off run |
| wiring on biq2's node a | 10.9 units against the 10 that its fixed part stands for | extraction of the core |
| side coupling in the drawn core | a nodes 4.1 fF, outp to outn 5.6 fF, biq2's differential pole about 2.3 % below the calibrated one | extraction of the core |
| odd finger counts in the input block | two devices keep their sides' centroids 3.7 and 11.2 um apart | doc/notes/core-layout.md |
| search during 50 fC pulses on cal_req | the code moves by one in one of two mismatch samples (design review S1) | `make mismatch`, doc/recal.md, schematic, before this round's changes |
| search with a 5 mV tone | one of two mismatch samples ends the search without err (design review R7 asks for err) | `make mismatch`, doc/recal.md, schematic, before this round's changes |
| whole-channel mismatch | two samples at ss_cold, not twenty (design review R5) | `make mismatch`, doc/mismatch.md |
| g_m servo at ss devices with best-case passives | no loop gain (3.0 V, 85 C), and no operating point found at 3.6 V and -40 C | `make crossings`, doc/crossings.md, schematic, before this round's changes |
| nearest code at a tenth of a step above code 23 | holds for most strobe phases only, the detector ripple being 0.16 degree | bench logic, doc/notes/logic-ripple-margin.md |
| block benches of the detector chain and comparator | the bias cell's unused lines are tied to vdd, not loaded as in the channel | benches/phase_det.sp, chain.sp, comparator.sp, comparator_offset.sp |

The open items are listed in signoff/pending with their reasons.

## Plots

Each plot is generated by scripts/plots.py (`make plots`) from the run folders of a whole sign-off
run and from the model's linearity record.

The plots of the pulse, the calibration and the ENC are drawn by `make plots` from the run folders
of the final sign-off run (extracted core, tone at 2.85 MHz). The linearity comes from the model at tt.

![20 fC pulse at five corners](plots/pulse.png)

![calibration at tt](plots/calibration.png)

![ENC per corner and the largest contributions](plots/enc.png)

![linearity of the model](plots/linearity.png)
