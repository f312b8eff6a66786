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
| tone | input | analog | calibration tone, 2.72 MHz, 50 mV amplitude, AC-coupled inside |
| outp, outn | output | analog | differential pulse, 20 mV/fC at the peak, 1 pF load per side |
| clk | input | 1.2 V | 1 MHz calibration clock |
| rst_n | input | 1.2 V | active-low reset; its release starts a calibration |
| cal_req | input | 1.2 V | pulse that repeats the calibration |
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
discharges it with a time constant of about 1.5 us and carries the detector leakage. A switch
across the feedback capacitor is closed while the logic's hold output is high, during reset and
every search, so no pulse reaches the shaper while the code is being decided and the csa leaves
reset at its operating point.

The converter (s2d) makes two copies of the csa step with gains of about +2.45 and -2.45. Each
copy runs through its own side of the shaper: the differentiator cr (a banked capacitor into a
1/g_m load) and the biquads biq1 and biq2, built from double-input triode transconductors. Each
transconductor's V_DS is regulated by its own A_V loop and servoed by the bias cell so that a
replica triode device's g_m equals the conductance of an rppd resistor. The output buffer takes
the difference of the two sides, so the common-mode tone cancels and the signal doubles.

Every integrating capacitor of the ten banks is C0 + code Cu + half Cu/2, with Cu a 10.4 fF
cap_cmim unit, C0 26 units in cr and biq1 and 16 units in biq2 (whose drawn wiring stands for the
other 10), and all ten banks take the same code.

## Calibration

cal_fsm runs on clk at 1 MHz. Reset is asynchronous on assertion and synchronous on release.
Two cycles after the release it tries the five bits from the MSB, eight cycles each: the bit is
set, the detector's two-pole filter settles for seven cycles, the comparator is strobed, and the
bit is kept or cleared. The half unit is off during the trials and on afterwards, so the result
is the nearest code. A pulse on cal_req repeats the search and the code is held between
searches.

| Event | Time after reset release |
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
| frequency | 2.72 MHz, at which biq2 of the schematic channel at tt is in quadrature between codes 13.5 and 14.5; with the drawn core the channel at tt ends on code 11 |
| amplitude | 50 mV |
| source impedance | 1 kohm (as run in every bench) |
| DC level | any; the tone is AC-coupled inside, with a DC return of its own |

The peaking time follows the tone frequency one for one: a tone 2 % high gives a peaking time
about 2.4 % short at tt. The tone's frequency error therefore adds to the peaking-time error
after calibration, whose budget without it is 4.9 % against the specification's 5 %. The 0.1 %
of peaking time left over holds a tone within about 0.08 % of 2.72 MHz.

The tone's phase detector was run with 15, 22 and 30 mV of tone at the summer and its replica,
and with the summer's lag 85 to 95 degrees behind the replica (benches/phase_det.sp). Its
systematic offset row judges 22 mV, the amplitude that the channel gives the detector after
calibration (22.9 to 25.5 mV at the biq2 outputs over the five corners). At 15 and 30 mV the
offset is -0.77 and +0.58 degree at ss_cold and at most 0.40 degree elsewhere.

## Electrical characteristics

FIGURES

## Supply current

| Block | Current at tt | Specification's budget |
|---|---|---|
| csa | 402 uA | about 300 uA |
| s2d | 86 uA | 60 uA |
| cr, biq1, biq2 and their core, both sides | 21, 130 and 192 uA (core with summers) | 240 uA |
| summer and phase detector | in the core, and 34 uA | 60 uA |
| comparator | 15 uA at rest, 25 uA while strobed | 10 uA |
| buffer | 139 uA | 150 uA |
| bias | 94 uA | |
| tone input | 9 uA | |
| level shifters | leakage only | |
| channel | 1122 uA, 3.70 mW | 6 mW |

The currents are from an operating point of the channel at tt with one 0 V source per block
(design review D4). The csa, s2d and comparator draw more than the specification's budget lines
and the channel stays within its 6 mW.

## Calibration logic

cal_fsm (rtl/cal_fsm.sv) is judged by two Icarus testbenches, with a model of biq2's phase
against the code, the detector's two-pole filter and its ripple, and by the kit's stock OpenROAD
flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

LOGIC

## Verilog-A model

model/vilcor.va holds the channel as its equations (the csa's charge gain, feedback time
constant, rise and compression, the s2d gains, the five shaper poles from g_m/C at the code with
C = C0 + code Cu + half Cu/2, and the buffer). The model bench takes its parameters from runs of
the transistors at the same corner and compares the peaking time of a 20 fC pulse at the
calibrated code. The model is linear after the csa and leaves out slewing, the bank switches
under large swings, the tone path, the calibration loop, noise and the supplies.

MODEL

## Drawn core

The core (biq2 of both sides with their four banks, the summer and the replica summer) is drawn
by one Magic script from the kit's device generators, with the two sides' bank units in one array
of mirrored columns and the triode inputs of both sides interdigitated in one input block on the
axis. It has no DRC violation, matches its schematic and covers 151959 um2. Every bench of the
channel simulates its extraction (capacitance only) with the schematics of the other blocks.

![core layout](core_layout.png)

CORE

## Departures and unmet rows

DEPARTURES

## Plots

Each plot is generated by scripts/plots.py (`make plots`) from the run folders of the sign-off run
named below it, except the linearity, which comes from the model's record.

PLOTS
