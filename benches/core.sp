Vilcor core alone: biq2 phase and tone levels at the tone frequency, code 14 with the half unit
.include $ROOT/top/tone.spice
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

* code 14 (01110) and the half unit, at the level shifter swing, through 50 ohm
vhigh high_source 0 {vdd}
rhigh high_source high 50
rlow low 0 50

xdut inp inn toneac outp outn sum sumref low high high high low high high low low low high low vp vn vtune vcm vbank vdd 0 core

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
ac lin 1 2.72meg 2.72meg
* biq2's own phase from its tone input; quadrature at the calibrated code
let biq2_phase_deg = 57.29578*ph(v(outp)/v(toneac))
let biq2n_phase_deg = 57.29578*ph(v(outn)/v(toneac))
let tone_out_mv = 1000*mag(v(outp))
let tone_sum_mv = 1000*mag(v(sum))
let tone_sumref_mv = 1000*mag(v(sumref))
let side_mismatch_pct = 100*mag(v(outp)-v(outn))/mag(v(outp))
print biq2_phase_deg biq2n_phase_deg tone_out_mv tone_sum_mv tone_sumref_mv side_mismatch_pct
.endc
.end
