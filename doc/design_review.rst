Design review
=============

The channel plan was reviewed twice before design work, against the specification and the
kit's model cards, by hand calculation. The first review found R1 to R12 and the plan was fixed
before any circuit was drawn. The second review found cases S1 to S6 in the fixed plan, and a
review of the first transistor cuts found C1 to C10, most of them in lines that blocks share. Each
finding below has the test or run that covers it and whether that run has been made on the
current circuits. A run that is listed as not yet run has not been made, and nothing is claimed
for it. Figures come from the bench named beside it, and say whether the schematic or the
extracted core was simulated. Since the core is drawn, the whole ``signoff run
signoff/vilcor.toml`` simulates the extracted core with the schematics of the other blocks;
runs of this round named as ``signoff sim`` or a make target before that change used the
schematic with estimated wire loads.

Severity: A breaks a specification row, B breaks function, C costs margin.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Id
     - Failing case
     - Sev.
     - Fix
     - Test or run, status
   * - R1
     - A binary search that keeps a bit while the filter is still too fast ends on the code
       below the crossing, up to a whole step (2.8 % of f0 at ss_hot with the crossing at 2.9).
     - A
     - Every bank has a half unit that is off during the trials and on afterwards, so the result
       is the nearest code.
     - Icarus bench of cal_fsm around a model of biq2's phase against the code, the detector's
       two-pole filter and its ripple, with the crossing at 0.1, 0.5 and 0.9 of a step in both
       directions about codes 6, 13 and 24 (bench logic, row logic_bench): run, 208 checks
       passed, none failed. At 0.1 of a step about codes 23 and 24 the settled error is within
       0.014 degree of the 0.16 degree ripple, so the nearest code there holds for the fixed
       seed's strobe phases only (open, doc/notes/logic-ripple-margin.md). Channel bench at
       ss_hot: run, code 5 and 258.3 ns (schematic).
   * - R2
     - With mobility falling as T^-1.69 and a PTAT V_DS, ff_cold needs code 30.5 to 33.6, past
       the end of the bank.
     - A
     - V_DS is servoed so that a replica triode device's g_m equals an rppd conductance. C0 and
       Cu are sized from the codes that the channel bench found at ss_hot and ff_cold: 26
       fixed units of 10.4 fF and a 5-bit switched part of the same unit, tt at code 14
       (doc/notes/bank-range.md).
     - The channel bench prints the code (row code_range, 2 to 29): run at every corner, 5 at
       ss_hot to 27 at ff_cold (schematic). CI run on the extracted core before D1 and D4: 3 at
       ss_hot to 23 at ff_cold, 11 at tt; CI run of that round: 7 at ss_hot to 27 at ff_cold, 16 at tt.
   * - R3
     - The loop tunes biq2 only. The csa rise, s2d and buffer poles and the injection edge add
       a lag of 10 ns or more that the loop never sees.
     - A
     - The shaper and the tone are scaled so that the whole channel peaks at 250 ns at tt. The
       csa rise is held to 10 ns at ss_cold and the lag spread has its own budget line.
     - csa_loop prints rise_ns at all five corners (row csa_rise): run, 6.1 to 8.8 ns. Channel
       bench tpeak at every corner: run, 248.1 to 258.3 ns after calibration (schematic), and
       249.6 to 254.3 ns in the CI run on the extracted core before D1 and D4, 252.9 to 261.1 ns
       in the CI run of that round after them.
   * - R4
     - At 240 uA the shaper's 26 triode cells give 240 to 390 e- alone, and the total passes
       400 e- at tt.
     - A
     - s2d gain of 2 halves the shaper's share, most shaper current goes to the cr load and the
       biq1 input, and the shaper may take up to 400 uA.
     - Bench enc at every corner: run, 755 to 1029 e- (859 e- at tt) before ENC run 3, of
       which about 820 e- at tt came after the csa. CI run on the extracted core before D4: 668
       to 938 e-, 780 e- at tt. After D4 (CI run of that round): 428 to 644 e-, 525 e- at tt, at
       5.23 mW. Open after four recorded attempts (doc/notes/enc-shaper-noise.md).
   * - R5
     - Without common-mode feedback a cr node offset of about 8 mV reaches 60 mV at each biq2
       output, and a DC-coupled limiter stops toggling in 2 to 38 % of parts.
     - A
     - s2d gain of 2, a headroom rule with 3 sigma offset, both limiter inputs AC-coupled alike.
     - Residue and channel benches with two mismatch samples at ss_cold (``make mismatch``,
       doc/mismatch.md, schematic): largest offsets from vcm 174 mV at the s2d outputs, 30 mV at
       cr, 56 mV in biq1, 97 mV at the biq2 outputs and 97 mV at the summers, limiter inputs
       within 0.33 mV of their return; both samples calibrate (codes 4 and 8) and peak at 247.9
       and 252.5 ns with inl at most 0.62 %. Twenty samples were not run.
   * - R6
     - Off bank switches whose plates return to 0 V turn on under the negative half of a large
       pulse, so the off units clamp and the 50 fC peak compresses.
     - A
     - The switched plates return to a decoupled reference of about 0.8 V.
     - Row off_switch, channel bench at every corner: the lowest plate of an off unit in the
       biq1 banks over the pulses up to 50 fC stays at 0.30 V or more (0.296 V at ff_hot), so
       every off switch keeps a negative gate-source voltage (signoff sim, schematic); 0.36 V at
       ff_hot in the CI run of that round with the extracted core. The core's
       banks are not probed, since their nets move once the core is extracted.
   * - R7
     - With no tone every decision is the same, so the search ends at 0 or 31 with done high and
       nothing else wrong.
     - B
     - A search that ends at code 0 or 31 sets err and restores the code held before it.
     - Icarus bench with the decision stuck high and stuck low, after a search and after
       reset (bench logic): run, err rises and the code held before the search is restored in
       every case. Bench recal, a
       search on cal_req after the tone is cut, two mismatch samples at tt (``make mismatch``,
       doc/recal.md, schematic before the shaper-front change of ENC run 3): with no tone both
       samples set err and keep their code. With a 5 mV tone sample 1 sets err and keeps code
       15, and sample 2 completes the search on code 11 with pulses arriving (13 without, in a
       control run with no pulses), without err: the detector still works there at 5 mV, and
       the row as the review wrote it is missed (open).
   * - R8
     - A feedback element slow enough for linearity charges the 6.5 pF input node from 1.6 to
       2.3 V away in about 1 ms, so the first pulses meet a saturated csa.
     - A
     - A switch across the feedback capacitor is closed while rst_n is low.
     - Channel bench prints the csa level before each pulse and the peak of each pulse: run at
       every corner. From the 2 fC to the 50 fC pulse the level moves by 0.16 mV at tt, 0.35 mV
       at ss_cold and 2.0 mV at ss_hot, and the 5 fC peak is 19.85 mV/fC at tt. No check fails
       on these figures; they are read from the bench's log.
   * - R9
     - A pulse train at 8 us spacing piles up 68 fC under the 50 fC pulse.
     - B
     - The feedback element drains a 50 fC pulse to 1 % in 10 us, pulses are 10 us apart.
     - Channel bench prints the csa level before each pulse at ss_cold: run, 2.2570 to
       2.2573 V from the 2 fC to the 50 fC pulse. Model record ``make model-pileup``
       (doc/model-pileup.md, model with the parameters of the tt bench): six 50 fC pulses at
       10 us spacing leave 0.16 mV at the csa before the next pulse and move the sixth peak by
       0.005 %, and nothing at 15 to 60 us. The model's feedback is linear, with the time
       constant of a 20 fC pulse.
   * - R10
     - ngspice solves a fresh operating point for .noise, where d_cosim's outputs are zero, so the
       shaper would be judged at code 0.
     - A
     - The enc bench finds the quadrature code by an .ac search at the tone and sets it with DC
       sources on the level-shifter inputs.
     - Bench enc reads the bank switch gates at the noise operating point and fails unless they
       hold its code: run at every corner, the gates held the code.
   * - R11
     - With the tone at full g_m0 each biq2 carries about 100 mV of tone and the residue needs
       0.28 % matching per transconductor.
     - A
     - Tone input g_m0/4, A_V devices hold V_DS to 0.7 %, buffer CMRR 50 dB, a residue budget.
     - Bench residue on 20 mismatch samples, a transient through reset release: run at tt, worst
       1.37 mV (schematic, no layout yet; doc/notes/residue-operating-point.md), and 1.45 mV in
       the CI run of that round on the extracted core. Row buffer_cmrr, 20 samples: run at tt, worst
       59.4 dB, and 60.5 dB in the CI run of that round.
   * - R12
     - The 5.4 MHz detector product left after the filter, sampled at random phase, is worth
       about 0.2 % of peaking time and had no budget line.
     - C
     - Its own line in the peaking-time budget.
     - Logic-level model run of the search with the ripple (bench logic): run, every search
       ends on the nearest code, with the smallest margin over the ripple -0.014 degree at
       the crossings near code 24 (see R1). Channel bench: run at every corner, within the
       tpeak row.
   * - S1
     - A 50 fC pulse during a search leaves about 20 mV at the summer beside 40 mV of tone with
       4 % side mismatch, which can shift the phase by 1.7 % of peaking time.
     - A
     - The csa feedback switch is held closed during every search, including those started by
       cal_req, so no pulse reaches the shaper while the code is being decided.
     - Bench recal, 50 fC pulses every 4 us during a search on cal_req, two mismatch samples at
       tt (``make mismatch``, doc/recal.md, schematic before the shaper-front change of ENC run
       3): sample 1 keeps code 15, sample 2 ends on 11 against 12 before the request. A control
       run with no pulses keeps 12 in sample 2, so the pulses move the search by one code there
       in spite of the held csa (open).
   * - S2
     - Comparator offset of 6 mV (3 sigma) against a detector swing of 0.3 V is 1.8 degrees, far
       above the 0.5 degree budget, and the tpeak row runs without mismatch.
     - A
     - A least detector slope in mV per degree set from the 3 sigma offsets.
     - Bench phase_det prints slope_mv_deg: run at every corner, 5.71 mV per degree at ss_cold.
       Bench chain, summer to comparator with 20 fixed-seed samples at tt (``signoff sim``,
       schematic): slope 6.5 to 7.1 mV per degree and phase error at most 0.43 degree. The
       preamplified comparator's own offset is 0.58 mV (1 sigma), about 0.09 degree, and it
       decides rightly in 20 of 20 samples (see C6).
   * - S3
     - The start-up figure passes when the bias never starts, since its leakage current is
       already within 5 % of its own final value.
     - A
     - t_start_us is measured against the operating current of a started bias at that corner,
       and the measure fails when that current is never reached.
     - Bench startup: run at every corner against a third bias cell on a steady supply. The
       fast ramp settles in 0.05 us, the 1 ms ramp in 61 to 66 us, because the reference follows
       the supply (C8). Open.
   * - S4
     - A constant charge loss on every pulse shifts the fitted line and hides 1.1 % of
       nonlinearity when 0 fC is not a point of the fit.
     - A
     - The point (0 fC, 0 mV) enters the fit and the largest distance, and a 2 fC pulse is
       added.
     - Channel bench (2 fC to 50 fC with the origin): run at every corner, inl 0.54 to 2.59 %.
       Tcltest case nonlinearity-offset: run.
   * - S5
     - cr banks are series capacitors at signal level, so NMOS switches to 0.8 V turn off on a
       +0.5 V step at 3.0 V.
     - A
     - Complementary series switches in the cr banks sized for the full s2d swing at 3.0 V.
     - Bench shaper at ss_cold with fast passives: not run, because benches/shaper.sp is a
       first-cut deck of one side on tied-off bias lines (C10) and no crossing of the sweeps
       pairs ss devices at -40 C with best-case passives. The channel bench at ss_cold (3.0 V,
       worst-case passives) takes the 50 fC step through the complementary switches with inl
       0.43 % (final sign-off run, extracted core).
   * - S6
     - The g_m servo loop has no stability check, and ringing on V_DS would move g_m on every
       section together.
     - A
     - A loop-gain bench of the servo with all its V_DS loads and a phase-margin row.
     - Bench servo_loop at every corner (row servo_pm): run, 94 to 115 degrees (schematic), and
       94.3 to 114.3 degrees in the CI run of that round on the extracted core, whose operating point
       converges since the level shift resistors are drawn straight (doc/notes/core-layout.md).
   * - C1
     - The csa's sink and load are mirrored 33:1 and 8:1 from unfiltered diodes, so their noise
       reaches the fold node multiplied: 963 uV from 300 kHz to 5 MHz at tt against 216 uV with
       quiet bias gates.
     - A
     - The sink, load and cascode gates sit behind 8 Mohm rhigh into MIM (5 to 20 kHz), each
       resistor shorted while hold is high so that the csa starts in time, and the sink has its
       own degenerated diode branch.
     - Bench csa_noise at tt: run, 203.5 uV and 277 e- for the csa alone through an ideal
       shaper. Bench enc lists the csa's bias devices: run at tt.
   * - C2
     - The tone's DC return on vcm spreads the tone over vbank, vtune, vp and the csa's bias,
       8.5 mV of it differential at the shaper outputs at tt.
     - A
     - A quiet tone return of its own, vbank from a follower with 5 pF, decoupled vp, vn and
       vtune, the replica summer's second input on vcm, the csa's bias filtered in the csa.
     - Row tone_nominal (bench tone, .ac, no mismatch): run at every corner, 0.038 mV at tt and
       0.026 to 0.066 mV over the corners; 0.060 to 0.166 mV in the CI run of that round on the
       extracted core. Bench residue: run at tt, 20 samples, worst 1.37 mV (schematic) and
       1.45 mV (CI run of that round, extracted core).
   * - C3
     - A_V drives the cascode gate directly and keeps 0.10 V from source to drain, so it sits in
       triode and V_DS spreads by 9 % between cells.
     - B
     - A fixed current through a resistor lifts the cascode gate 0.3 V above the A_V drain, and
       a capacitor at the drain sets the loop's crossover.
     - Bench gm_loop at every corner, rows gm_pm and vds_spread: run, 59.3 degrees and
       0.012 % at tt, 54.1 to 69.3 degrees and at most 0.03 % over the corners.
   * - C4
     - The detector's systematic offset is 5 to 10 degrees, because the Gilbert cell treats its
       ports differently and the two limiters see 6.4 and 41.5 mV.
     - A
     - Identical limiter paths, a Gilbert stage made of two cells with swapped ports, equal tone
       at both limiters by sizing the biq2 tone input.
     - Bench phase_det on the real bias with the channel's amplitudes, row detector_offset at
       every corner: run, 0.006 degree at tt, at most 0.043 degree (schematic). The same bench
       at 15 and 30 mV of tone instead of 22 mV gives -0.77 and +0.58 degree at ss_cold and at
       most 0.40 degree elsewhere; the row judges 22 mV. The channel bench's common-mode tone
       at the biq2 outputs after calibration is 22.4 to 23.5 mV over the five corners
       (``signoff sim``, schematic, figure tone_cm_mv), so 22 mV is the amplitude that the
       detector sees. The bench loads the bias cell's vp, vn and vtune
       with the two summers only, not with the shaper (open). Channel
       bench: run at every corner, the search ends on codes 5 to 27 and tpeak is met (doc/notes/phase_det-symmetric.md).
   * - C5
     - The reference limiter's lift takes its pair out of saturation at ff_hot.
     - A
     - No lift: both limiters share one load level.
     - Bench phase_det at ff_hot: run, V_DS of the limiter and Gilbert devices 183 to 742 mV
       above V_DSAT at the operating point (sat_op figures), offset 0.019 degree (schematic).
   * - C6
     - The comparator's offset was estimated at 4 mV (1 sigma) from the latch pairs.
     - C
     - The limiter input pair is 16u/1.6u, since its offset stalled the detector in 2 of 20
       samples (doc/notes/chain-mismatch.md). The comparator has a preamplifier ahead of its
       latch, a 100u/2u PMOS pair with rppd loads and a gain of about 11, and the latch's tail
       is a 10 uA source, so the latch integrates in moderate inversion
       (doc/notes/comparator-offset.md). The preamplifier's 5 uA is the only static current added.
     - Bench chain, 20 samples at tt (``signoff sim`` and the CI run of that round, schematic): phase
       error at most 0.43 degree (row chain_offset as it then stood, met; D3 below replaced its
       figure), and the comparator decides rightly
       0.5 degree on either side of quadrature in 20 of 20 samples (row chain_decision, met). Bench
       comparator_offset, 20 samples at tt (``signoff sim``, schematic, now ``make comparator``):
       0.58 mV (1 sigma), 1.30 mV at worst, and a kick of at most 0.016 mV at every corner.
   * - C7
     - The csa's feedback element compresses about 3 % from 20 to 50 fC at tt.
     - A
     - The main cause was the csa's load running out of headroom at the top of large steps,
       not the feedback device: a follower now sits between the amplifier node and out, inside
       the loop (doc/notes/csa-feedback-compression.md). The feedback device still discharges
       a 50 fC step about 2 % faster than a 20 fC step over 200 ns.
     - Bench csa_loop (``signoff sim``, five corners, schematic): compression from 2 to 50 fC
       between -0.6 % and 0.5 %. Row inl, channel bench at the five corners with 0 fC in the
       fit (``signoff sim``, schematic): 0.42 % at tt, at most 0.64 % at ff_hot. Final CI run
       on the extracted core: 0.44 % at tt, at most 0.67 % at ff_hot.
   * - C8
     - The bias reference is a PMOS diode into rppd, so every current follows the supply
       (8.77, 10.07 and 11.44 uA at 3.0, 3.3 and 3.6 V) and the reference settles only as the
       supply does.
     - C
     - The unit current is V_GS of an NMOS near its zero temperature coefficient across rppd,
       with a start-up pull-down on vp that pass_gate turns off once running, and the 10 uA
       sinks are cascoded (doc/notes/bias-reference.md). A first start-up of two diodes started
       the channel's loaded lines 6 us after the ramp at ss_cold, and the search then ended on
       code 16.
     - Bench bias (``signoff sim``, five corners): csa line within 0.29 % from 3.0 to 3.6 V.
       Row startup (``signoff sim``, five corners): 0.44 to 0.71 us on the former bench; on the
       bench of D2, CI run of that round: 6.45 to 9.87 us. Channel bench (``signoff
       sim``, schematic), output baseline 5 us after a 100 mV supply step toward mid-range:
       5.2 mV at tt, 2.3 mV at ff_cold, 5.3 mV at ff_hot, -27 mV at ss_cold and -140 mV at
       ss_hot; 4.6, 2.0, 4.6, -24.7 and -124.4 mV in the CI run of that round on the extracted core. The step moves the csa input's level against the 5 pF detector, about 500 fC
       for 100 mV, which the csa recovers through its feedback resistance.
   * - C9
     - level_up draws 3.6 uA static at tt in both states.
     - C
     - The figure was 3.6 pA: the bench printed microamperes and the value was read as amperes.
       No static path exists. The bench now prints picoamperes under row level_up_static.
     - Bench level_up at every corner (signoff sim, schematic): 0.014 pA at ss_cold to 561 pA at
       ff_hot, 3.6 pA at tt.
   * - C10
     - Block benches ran their blocks on ideal bias and other amplitudes than the channel gives,
       the shaper on one side, and the cosim bench on a code that reads the same reversed.
     - B
     - Block benches on the real bias cell with the channel's levels and loads, the shaper
       judged on both sides in the channel decks, and the cosim bench on code 22.
     - The benches themselves: benches/fsm_cosim.sp lands on code 22 at tt (run).

Review of the corners and the drawn core
----------------------------------------

A third review read the corner-complete circuit, its benches and the drawn core, and measured the
banks of the extracted core and the noise and power maps of the channel. It found D1 to D4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Id
     - Failing case
     - Sev.
     - Fix
     - Test or run, status
   * - D1
     - An off bank plate's own wiring (48 to 58 fF a plate, 17 fF between the bit-4 and bit-3
       plates) sat in series with its units, so at the bit-3 and bit-4 carries of the drawn
       biq2 one step was twice the mean, the half unit was worth 0.15 of a step, and the channel
       peaked 7.0 ns apart either side of code 16 at tt.
     - C
     - Every plate of a bank lies in one column with its switch beside it, with short plate
       tabs and wider row pitch at the plates' ends, so that a plate carries about 0.9 fF of
       wiring a unit (doc/notes/core-layout.md). The schematic banks of cr and biq1
       (cells/crbank.spice, cells/ibank.spice) carry the same plate wiring.
     - Rows bit_weights and half_unit of signoff/core.toml, extracted, five corners, final CI
       run: met, carry steps within 4.7 to 6.8 % of the local step, half unit 0.511 to 0.512 of
       a step (0.15 before). The planted layout fault (a bit-4 plate joined to its bit-3 plate)
       reads 23.9 to 31.2 % side mismatch and is caught.
       make bit4 (doc/bit4-transition.md), tone at 2.75 MHz, quadrature just under code 16: code
       15 and 258.0 ns at 2.72 MHz, against 259.4 ns at code 16 with the nominal tone (channel
       bench, tt, extracted core), 0.5 % apart.
   * - D2
     - The start-up row timed the csa line of a bias cell loaded by one transconductor and five
       diodes.
     - B
     - benches/startup.sp times vcm, vtune, vbank, vp, vn, the five ib lines and the blocks'
       currents of the analog top with hold high, after ramps of 1 ms and 1 us, from the end of
       the ramp (doc/notes/startup-bench.md).
     - Row startup, extracted core, five corners (ss_cold is ss devices on 3.0 V at -40 C),
       CI run of that round: met, 6.45 us at ff_cold to 9.87 us at ss_hot (vtune on the 1 us ramp). Timed from 90 % of the supply the 1 ms ramp reads 22.9 us at ss_cold and
       38.0 us at ss_hot, because vcm and vtune follow the supply up to 2.87 V; open in
       signoff/pending (startup_from_90).
   * - D3
     - The chain figure was the detector's zero crossing, without the comparator, and judged the
       worst of 20 samples, about two sigma.
     - C
     - benches/chain.sp steps the source phase in 0.02 degree steps up and down through
       quadrature and takes the mean of the two phases where the strobed decision flips.
     - Row chain_offset, statistic 3sigma of 20 samples at tt, CI run of that round: mean -0.040 deg,
       sigma 0.226 deg, mean plus three sigma 0.638 deg, not met and open in signoff/pending;
       the detector path carries about 78 % of the variance, the comparator 0.080 deg (1
       sigma). Row chain_decision: a sample whose flip lies beyond 0.5 deg decides wrong there;
       open in signoff/pending with chain_offset.
   * - D4
     - ENC 780 e- at tt and 938 e- at ss_cold with 2.3 mW of the budget unspent; the A_V loop
       carried 39 % of the noise of cr and biq1.
     - A
     - The A_V loop is built of units, one for every 0.15 square of input, at 5.7 uA each (A_V about 4.3 uA)
       (doc/notes/av-loop-noise.md). cr is scaled three times in impedance, biq1 twice, the
       s2d followers three times; the vtune follower is eight times wider
       (doc/notes/servo-follower-current.md).
     - Enc bench, extracted core, with shares by block and role, CI run after D4: 525 e- at tt, 547
       at ss_cold, 644 at ss_hot, 428 at ff_cold and 510 at ff_hot; the A_V loops carry 4.9 %
       of the noise power at tt. Power 5.23 mW at tt (channel bench). Still above 400 e-; the analysis of what it would take is in
       doc/notes/enc-shaper-noise.md, and the row is open in signoff/pending.
   * - D5
     - ss, best-case passives, -40 C: quadrature past the bank (code 32.4); at 3.0 V biq2's rising
       nodes left saturation, nonlinearity 8.6 %.
     - A
     - Tone at 2.85 MHz; output sources at 9 um a square (doc/notes/bank-centre.md,
       shaper-headroom.md).
     - Row quadrature_code, CI: 6.96 to 24.47; crossings: 5.29 to 27.98, nonlinearity at most 0.65 %.
   * - D6
     - Peaking time judged at 20 fC alone; 50 fC and ff_wcs_hot ran past 262.5 ns.
     - B
     - Row judges every charge's peaking time, the worst (doc/notes/peaking-charge.md).
     - Row tpeak, CI: 242.3 to 257.6 ns; crossings: 241.2 to 256.1 ns.
