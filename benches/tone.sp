Nominal tone at the shaper outputs and on the shared lines, 50 mV tone, code 14 with the half unit, the calibrated code at tt
.include $ROOT/top/analog.spice
.include $ROOT/top/tone.spice
.csparam ftone={ftone}
* floating bank plates stall the operating point; 1 Tohm to ground settles it
.option rshunt=1e12

vsup supply 0 {vdd}
rsup supply vdd 0.5
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 0.5

* detector and tone source
cdet in 0 5p
ileak in 0 1n
vtone tonesource 0 dc 0 ac 0.05
rtone tonesource tone 1k

* code 14 (01110) and half, through 50 ohm
vcode4 code4source 0 0
rcode4 code4source code4 50
vcode3 code3source 0 {vddd}
rcode3 code3source code3 50
vcode2 code2source 0 {vddd}
rcode2 code2source code2 50
vcode1 code1source 0 {vddd}
rcode1 code1source code1 50
vcode0 code0source 0 0
rcode0 code0source code0 50
vhalf halfsource 0 {vddd}
rhalf halfsource half 50
rstrobe strobe 0 50
rhold hold 0 50

xdut in tone outp outn code4 code3 code2 code1 code0 half strobe hold decision vdd vddd 0 analog
coutp outp 0 1p
coutn outn 0 1p
cdecision decision 0 10f

.control
* Should Newton fail, ngspice's default transient fallback stops before the bias filters settle
* (0.41 mV of differential tone at tt with the first drawn core). This one ramps the supplies over
* 20 us in 10 ns steps and runs to 100 us.
optran 1 1 1 10n 100u 20u
op
let shaper_rest_mv = 1000*(v(xdut.shp) - v(xdut.vcm))
let shaper_offset_mv = 1000*(v(xdut.shp) - v(xdut.shn))
print shaper_rest_mv shaper_offset_mv
ac lin 1 $&ftone $&ftone
let tone_diff_mv = 1000*mag(v(xdut.shp)-v(xdut.shn))
let tone_out_diff_mv = 1000*mag(v(outp)-v(outn))
let tone_shaper_mv = 1000*mag(v(xdut.shp))
let tone_vcm_mv = 1000*mag(v(xdut.vcm))
let tone_vbank_mv = 1000*mag(v(xdut.vbank))
let tone_vtune_mv = 1000*mag(v(xdut.vtune))
let tone_vp_mv = 1000*mag(v(xdut.vp))
let tone_csa_mv = 1000*mag(v(xdut.csa_out))
let tone_sum_mv = 1000*mag(v(xdut.sum))
let tone_sumref_mv = 1000*mag(v(xdut.sumref))
print tone_diff_mv tone_out_diff_mv tone_shaper_mv tone_vcm_mv tone_vbank_mv tone_vtune_mv tone_vp_mv tone_csa_mv tone_sum_mv tone_sumref_mv
.endc
.end
