Vilcor core alone: biq2 phase and tone levels at the tone frequency, code 14 with the half unit, and biq2's phase over every code
.include $ROOT/top/tone.spice
.csparam ftone={ftone}
.include $ROOT/cells/bias.spice
.include $ROOT/cells/gm.spice
.include $ROOT/cells/tone_in.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/phase_det.spice
.include $ROOT/cells/limiter.spice
* floating bank plates stall the operating point; 1 Tohm to ground settles it
.option rshunt=1e12

vsup supply 0 {vdd}
rsup supply vdd 0.5

* bias cell, its other lines loaded as by their blocks
xbias vcm vbank vp vn vtune ib_csa ib_s2d ib_buf ib_det ib_cmp vdd 0 bias
rcsa vdd ib_csa 100k
rs2d vdd ib_s2d 100k
rcmp vdd ib_cmp 100k

* biquad inputs at rest, through the biq1 output impedance
rinp vcm inp 10k
rinn vcm inn 10k

* 50 mV tone through 1 kohm and its coupling
vtone tonesource 0 dc 0 ac 0.05
rtone tonesource tone 1k
xtone_in tone toneac vp vn vtune vdd 0 tone_in

* code lines and their complements at the level shifter swing, each through 50 ohm, starting at
* code 14 (01110) with the half unit
vb4 b4_source 0 dc 0
vb3 b3_source 0 dc {vdd}
vb2 b2_source 0 dc {vdd}
vb1 b1_source 0 dc {vdd}
vb0 b0_source 0 dc 0
vbh bh_source 0 dc {vdd}
vb4n b4n_source 0 dc {vdd}
vb3n b3n_source 0 dc 0
vb2n b2n_source 0 dc 0
vb1n b1n_source 0 dc 0
vb0n b0n_source 0 dc {vdd}
vbhn bhn_source 0 dc 0
rb4 b4_source b4 50
rb3 b3_source b3 50
rb2 b2_source b2 50
rb1 b1_source b1 50
rb0 b0_source b0 50
rbh bh_source bh 50
rb4n b4n_source b4n 50
rb3n b3n_source b3n 50
rb2n b2n_source b2n 50
rb1n b1n_source b1n 50
rb0n b0n_source b0n 50
rbhn bhn_source bhn 50

xdut inp inn toneac outp outn sum sumref b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vcm vbank vdd 0 core

* next stages: output buffer with 1 pF a side, phase detector with the comparator's input
xbuffer outp outn bufp bufn ib_buf vdd 0 buffer
cbufp bufp 0 1p
cbufn bufn 0 1p
xdetector sum sumref detp detn ib_det vdd 0 phase_det
cdetp detp 0 20f
cdetn detn 0 20f

.control
* Should Newton fail, this transient fallback ramps the supplies over 20 us in 10 ns steps and
* runs to 100 us, long enough for the bias filters to settle.
optran 1 1 1 10n 100u 20u
ac lin 1 $&ftone $&ftone
* biq2's own phase from its tone input; quadrature at the calibrated code
let biq2_phase_deg = 57.29578*ph(v(outp)/v(toneac))
let biq2n_phase_deg = 57.29578*ph(v(outn)/v(toneac))
let tone_out_mv = 1000*mag(v(outp))
let tone_sum_mv = 1000*mag(v(sum))
let tone_sumref_mv = 1000*mag(v(sumref))
let side_mismatch_pct = 100*mag(v(outp)-v(outn))/mag(v(outp))
print biq2_phase_deg biq2n_phase_deg tone_out_mv tone_sum_mv tone_sumref_mv side_mismatch_pct
let with_half = biq2_phase_deg
set first = $curplot

* every code with the half unit off, one operating point each
* The phases are kept in a plot of their own, since each analysis makes a new current plot.
let supply_level = @vsup[dc]
set high = $&supply_level
alter @vbh[dc] = 0
alter @vbhn[dc] = $high
setplot new
set codes = $curplot
let phases = vector(32)
let half = {$first}.with_half
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    if level > 0.5
      alter @vb{$bit}[dc] = $high
      alter @vb{$bit}n[dc] = 0
    else
      alter @vb{$bit}[dc] = 0
      alter @vb{$bit}n[dc] = $high
    end
  end
  ac lin 1 $&ftone $&ftone
  let phase = 57.29578*ph(v(outp)/v(toneac))
  let {$codes}.phases[$code] = phase
  echo code $code phase $&phase deg
end
setplot $codes

* carry steps against the local step
* The phase steps shrink by half over the code at tt, so each carry, where bit k turns on and the
* lower bits off, is judged against the mean of the bit-0 steps just below and just above it.
let s = (phases[31] - phases[0]) / 31
let worst = 0
foreach k 1 2 3 4
  let top = 2^$k
  let carry = phases[top] - phases[top - 1]
  let local = (phases[top - 1] - phases[top - 2] + phases[top + 1] - phases[top]) / 2
  let error = abs(carry / local - 1)
  echo bit $k carry $&carry local $&local
  if error > worst
    let worst = error
  end
end
let bit_step_error_pct = 100 * worst
let half_step_ratio = (half - phases[14]) / (phases[15] - phases[14])
let mean_step_deg = s
print bit_step_error_pct half_step_ratio mean_step_deg
.endc
.end
