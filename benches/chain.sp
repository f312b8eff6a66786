Calibration chain under mismatch: summer, replica, detector and comparator, phase at which the decision flips
.include $ROOT/top/tone.spice
.param tone=50m amplitude=22m

* phase staircase, 0.86 degree either side of quadrature, up and back down
* Each 0.02 degree step lasts one tone period, a ramp of 0.054 degree per us. The detector's two
* 0.8 us poles, the second loaded by the comparator, make the decision trail the source by a
* constant 2.5 us (0.14 degree, 1 mV) once about 5 us of a pass have gone by. That lag enters the
* up and down flips with opposite signs and cancels in their mean, which leaves the step as the
* resolution.
* The passes reach 0.86 degree, a flip 0.72 degree from quadrature plus the lag. One sample beyond
* 0.71 degree puts the mean plus or minus three sigma of 20 beyond 0.5 degree whatever the others
* give, so a pass without a flip loses no sample that could pass. The detector still settles from
* the operating point when the up pass starts 4 us in, and is within 0.02 degree by the time the
* ramp comes within 0.71 degree of quadrature.
.param low=89.14 step=0.02 count=86 hold=11
.param period={1/ftone} start={hold*period} stop={start+(2*count+1)*period}
.param window={6/ftone} maxstep=1n
.csparam ftone={ftone} period={period} start={start} stop={stop} window={window} maxstep={maxstep}
.csparam low={low} step={step} count={count} logic_supply={vddd} skew={skew}
.param skew=21.9
.param gain_node=1.19
.func phase(t) {low + step*max(0, min(floor((t-start)/period), 2*count-floor((t-start)/period)))}

* A 100 Tohm shunt on every node lets KLU find the operating point in every mismatch sample.
* Without it sample 9 at tt had none, and with 1 Tohm sample 13 stopped with a time step too small
* at vdd while the latch regenerated.
.options klu rshunt=1e14

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xc_supply vdd 0 cap_cmim w=80u l=80u  $ about 10 pF of decoupling; a bare 0.5 ohm node, and 1.4 pF behind it, stalled the time step while the latch regenerated
vlogic logic 0 {vddd}
rlogic logic vddd 0.5

xbias vcm vbank vp vn vtune vdd vdd vdd ib_det ib_cmp vdd 0 bias

* quiet copies of vcm for the stimulus
xr_quiet vcm quiet 0 rhigh w=0.5u l=3400u b=0  $ 10 Mohm
xc_quiet quiet 0 cap_cmim w=58u l=58u  $ 5 pF
xr_return_quiet vcm return_quiet 0 rhigh w=0.5u l=3400u b=0
xc_return_quiet return_quiet 0 cap_cmim w=58u l=58u

* summer inputs through the biq2 output impedance
* A summer input sits about 18 degrees behind its source and the coupled tone about 3.9 degrees
* ahead of its own, so the source lags by the wanted phase less 21.9 degrees. The source starts
* at a zero crossing, and each step of its phase moves it by at most 10 uV.
.param delay={(low-skew)/(360*ftone)}
bsig sigsource quiet v = time < delay ? 0 : amplitude*gain_node*sin(2*pi*ftone*time - pi/180*(phase(time)-skew))
xr_in1 sigsource in1 0 rppd w=0.5u l=136u b=0  $ 70k
xr_in2 sigsource in2 0 rppd w=0.5u l=136u b=0
xc_in1 in1 0 cap_cmim w=14.1u l=14.1u  $ 300 fF
xc_in2 in2 0 cap_cmim w=14.1u l=14.1u

* tone through 1k, its coupling and its return
vtone tonesource 0 sin(0 {tone} {ftone} 0 0 0)
xr_tone tonesource tone 0 rppd w=2u l=7.7u b=0  $ 1k
xc_tone tone toneac cap_cmim w=26u l=26u  $ 1 pF
xr_return toneac return_quiet 0 rhigh w=0.5u l=370u b=0  $ about 1 Mohm

xsum sum in1 in2 vp vn vtune vdd 0 summer
xrep rep toneac vcm vp vn vtune vdd 0 summer
xdet sum rep detp detn ib_det vdd 0 phase_det

* comparator strobed through a level shifter once a step, half the step high
* The strobe rises halfway through each step and the decision is read just before the next.
vstrobe strobe_source 0 pulse(0 {vddd} {period/2} 2n 2n {period/2-6n} {period})
rstrobe strobe_source strobe_logic 50
xup strobe_logic strobe strobe_n vddd vdd 0 level_up
xcmp detn detp strobe decision ib_cmp vdd vddd 0 comparator
xload decision 0 cap_cmim w=5u l=5u  $ logic input and wire, about 40 fF
xwsum sum 0 cparasitic c=10f
xwrep rep 0 cparasitic c=10f

.control
save v(in1) v(toneac) v(detp) v(detn) v(decision)

* the source skew follows the corner's passives: measure it on a short run, then correct it
tran 0.5n 4.5u 0 $&maxstep
let sine = sin(2*pi*$&ftone*time)
let cosine = cos(2*pi*$&ftone*time)
let t2 = 4.5u
let t1 = t2 - $&window
meas tran in_mean avg v(in1) from=$&t1 to=$&t2
meas tran tone_mean avg v(toneac) from=$&t1 to=$&t2
let in_sin = (v(in1)-in_mean)*sine
let in_cos = (v(in1)-in_mean)*cosine
let tone_sin = (v(toneac)-tone_mean)*sine
let tone_cos = (v(toneac)-tone_mean)*cosine
meas tran in_s integ in_sin from=$&t1 to=$&t2
meas tran in_c integ in_cos from=$&t1 to=$&t2
meas tran tone_s integ tone_sin from=$&t1 to=$&t2
meas tran tone_c integ tone_cos from=$&t1 to=$&t2
let skew_error = 180/pi*ph((tone_s + j(tone_c))/(in_s + j(in_c))) - $&low
let corrected = $&skew + skew_error
print skew_error
alterparam skew = $&corrected
reset
tran 0.5n $&stop 0 $&maxstep

* decision and mean detector output at each step
let steps = 2*$&count + 1
let detector = 1000*(v(detp)-v(detn))
let decisions = vector(steps)
let means = vector(steps)
let commands = vector(steps)
let index = 0
while index < steps
  let t1 = $&start + index*$&period
  let t2 = t1 + $&period
  let t_read = t2 - 10n
  meas tran decided find v(decision) at=$&t_read
  meas tran out_mv avg detector from=$&t1 to=$&t2
  let decisions[index] = decided gt 0.5*$&logic_supply
  let means[index] = out_mv
  let commands[index] = $&low + $&step*index
  if index gt $&count
    let commands[index] = $&low + $&step*(2*$&count - index)
  end
  let index = index + 1
end

* last flip in each pass, low on the way up and high on the way down
* The last is taken, and the pass must end on the new decision, because the detector is still
* settling from the operating point when the up pass starts and may cross over once there.
let up_flip = -1
let down_flip = -1
let up_flips = 0
let down_flips = 0
let up_zero = 0
let down_zero = 0
let index = 1
while index < steps
  let before = index - 1
  if index le $&count
    if decisions[before] eq 1 & decisions[index] eq 0
      let up_flip = index
      let up_flips = up_flips + 1
    end
    if means[before] lt 0 & means[index] ge 0
      let up_zero = commands[before] - $&step*means[before]/(means[index]-means[before])
    end
  end
  if index gt $&count
    if decisions[before] eq 0 & decisions[index] eq 1
      let down_flip = index
      let down_flips = down_flips + 1
    end
    if means[before] ge 0 & means[index] lt 0
      let down_zero = commands[before] + $&step*means[before]/(means[index]-means[before])
    end
  end
  let index = index + 1
end
if decisions[$&count] eq 1
  let up_flip = -1
end
if decisions[2*$&count] eq 0
  let down_flip = -1
end
print up_flip down_flip up_flips down_flips

* source phase at the summer inputs, at the top step and the two flip steps
let sine = sin(2*pi*$&ftone*time)
let cosine = cos(2*pi*$&ftone*time)
let windows = vector(3)
let windows[0] = $&count
let windows[1] = up_flip
let windows[2] = down_flip
let lags = vector(3)
let index = 0
while index < 3
  let lags[index] = 0
  if windows[index] ge 0
    let t2 = $&start + (windows[index]+1)*$&period
    let t1 = t2 - $&period
    meas tran in_mean avg v(in1) from=$&t1 to=$&t2
    meas tran tone_mean avg v(toneac) from=$&t1 to=$&t2
    let in_sin = (v(in1)-in_mean)*sine
    let in_cos = (v(in1)-in_mean)*cosine
    let tone_sin = (v(toneac)-tone_mean)*sine
    let tone_cos = (v(toneac)-tone_mean)*cosine
    meas tran in_s integ in_sin from=$&t1 to=$&t2
    meas tran in_c integ in_cos from=$&t1 to=$&t2
    meas tran tone_s integ tone_sin from=$&t1 to=$&t2
    meas tran tone_c integ tone_cos from=$&t1 to=$&t2
    let lags[index] = 180/pi*ph((tone_s + j(tone_c))/(in_s + j(in_c)))
  end
  let index = index + 1
end
let phase_error_deg = lags[0] - ($&low + $&step*$&count)
print phase_error_deg

* flip point relative to quadrature, the mean of the two passes
* A pass without a flip gives 90 degrees, as far from quadrature as the detector reads.
let flip_up_deg = lags[1] - 90
let flip_down_deg = lags[2] - 90
let flip_lag_deg = (flip_up_deg - flip_down_deg)/2
let flip_deg = 90
if up_flip gt 0 & down_flip gt 0
  let flip_deg = (flip_up_deg + flip_down_deg)/2
end
print flip_up_deg flip_down_deg flip_lag_deg flip_deg

* detector zero crossing alone, for the comparator's share of the flip
let zero_deg = 90
if up_zero gt 0 & down_zero gt 0
  let zero_deg = (up_zero + down_zero)/2 + phase_error_deg - 90
end
let comparator_deg = flip_deg - zero_deg
print zero_deg comparator_deg

* decisions 0.5 degree either side of quadrature, high before and low after
* A decision read at 89.5 or 90.5 degrees on a pass is 0.14 degree stricter in one pass and more
* lenient in the other, because of the lag. The bracket is therefore taken from the flip point,
* which is free of the lag, with a single flip in each pass.
let bracket = (up_flip gt 0) & (down_flip gt 0) & (up_flips eq 1) & (down_flips eq 1) & (abs(flip_deg) lt 0.5)
print bracket
.endc
.end
