Calibration chain under mismatch: summer, replica, detector and comparator, phase at the decision
.param ftone=2.72meg
.param tone=50m amplitude=22m

* The detector starts at full scale from the operating point, where the limiters sit still,
* and takes about 12 us to come within 0.05 degree. The source then steps by one degree, as a
* code step of the search does, and the comparator decides 8 us after each phase.
.param first=89.5 second=90.5
.param tswitch=18u tsettle=8u
.param window={6/ftone} stop={tswitch+tsettle+0.3u}
.csparam ftone={ftone} tswitch={tswitch} tsettle={tsettle} window={window} stop={stop} logic_supply={vddd} first={first} skew={skew}
.param skew=21.9
.param gain_node=1.19

.options klu

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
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
* ahead of its own, so the source lags by the wanted phase less 21.9 degrees. Each lag is a
* delay, so that the source starts at a zero crossing.
.param delay1={(first-skew)/(360*ftone)} delay2={(second-skew)/(360*ftone)}
bsig sigsource quiet v = time < delay1 ? 0 : amplitude*gain_node*sin(2*pi*ftone*(time < tswitch ? time-delay1 : time-delay2))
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

* comparator strobed through a level shifter, as cal_fsm strobes it
* The first strobe clears the latch state left by the operating point, the others decide at
* the end of each phase.
vstrobe strobe_source 0 pwl(0 0 1u 0 1.002u {vddd} 2u {vddd} 2.002u 0
+ {tswitch-1u} 0 {tswitch-1u+2n} {vddd} {tswitch-2n} {vddd} {tswitch} 0
+ {stop-1u} 0 {stop-1u+2n} {vddd})
rstrobe strobe_source strobe_logic 50
xup strobe_logic strobe strobe_n vddd vdd 0 level_up
xcmp detn detp strobe decision ib_cmp vdd vddd 0 comparator
xload decision 0 cap_cmim w=5u l=5u  $ logic input and wire, about 40 fF
xwsum sum 0 cparasitic c=10f
xwrep rep 0 cparasitic c=10f

.control
save v(in1) v(toneac) v(detp) v(detn) v(decision)

* the source skew follows the corner's passives: measure it on a short run, then correct it
tran 0.5n 4.5u 0 0.5n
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
let skew_error = 180/pi*ph((tone_s + j(tone_c))/(in_s + j(in_c))) - $&first
let corrected = $&skew + skew_error
print skew_error
alterparam skew = $&corrected
reset
tran 0.5n $&stop 0 0.5n

* phasors over whole tone periods, ending just before each strobe
let sine = sin(2*pi*$&ftone*time)
let cosine = cos(2*pi*$&ftone*time)
let detector = 1000*(v(detp)-v(detn))
let lags = vector(2)
let outs = vector(2)
let decisions = vector(2)
let ends = vector(2)
let ends[0] = $&tswitch - 1.05u
let ends[1] = $&stop - 1.05u
let index = 0
while index < 2
  let t2 = ends[index]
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
  let in_z = in_s + j(in_c)
  let tone_z = tone_s + j(tone_c)
  meas tran out_mv avg detector from=$&t1 to=$&t2
  let t_decide = t2 + 1.04u
  meas tran decided find v(decision) at=$&t_decide
  let lags[index] = 180/pi*ph(tone_z/in_z)
  let outs[index] = out_mv
  let decisions[index] = decided
  let index = index + 1
end

let lag_low_deg = lags[0]
let lag_high_deg = lags[1]
let out_low_mv = outs[0]
let out_high_mv = outs[1]
let decision_low = decisions[0]
let decision_high = decisions[1]
print lag_low_deg lag_high_deg out_low_mv out_high_mv decision_low decision_high

* zero crossing of the detector on the line through the two phases
let slope_mv_deg = (out_high_mv-out_low_mv)/(lag_high_deg-lag_low_deg)
let chain_offset_deg = lag_low_deg - out_low_mv/slope_mv_deg - 90
let chain_offset_abs_deg = abs(chain_offset_deg)
print slope_mv_deg chain_offset_deg chain_offset_abs_deg

* the detector reads negative while the filter is too fast, and the comparator then decides high
let low_ok = decision_low gt 0.5*$&logic_supply
let high_ok = decision_high lt 0.5*$&logic_supply
let bracket = low_ok*high_ok
print bracket
.endc
.end
