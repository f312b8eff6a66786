g_m servo loop of the bias cell with every V_DS load of the channel, code 13 with the half unit
.include $ROOT/top/analog.spice

vsup supply 0 {vdd}
rsup supply vdd 0.5
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 0.5

* two copies of the channel at code 13 and half
vhigh highsource 0 {vddd}
rhigh highsource high 50
rlow low 0 50
rstrobe strobe 0 50
rhold hold 0 50
cdet_a in_a 0 5p
ileak_a in_a 0 1n
rtone_a tone_a 0 1k
xa in_a tone_a outp_a outn_a low high high low high high strobe hold decision_a vdd vddd 0 analog
coutp_a outp_a 0 1p
coutn_a outn_a 0 1p
cdet_b in_b 0 5p
ileak_b in_b 0 1n
rtone_b tone_b 0 1k
xb in_b tone_b outp_b outn_b low high high low high high strobe hold decision_b vdd vddd 0 analog
coutp_b outp_b 0 1p
coutn_b outn_b 0 1p

* Blackman's impedance at vtune: copy a closes the servo, copy b holds its error node at the
* DC point, so that Z_b / Z_a = 1 + T.
iinject_a 0 xa.vtune dc 0 ac 1
iinject_b 0 xb.vtune dc 0 ac 1
chold xb.xbias.error 0 1

.control
op
let vtune_v = v(xa.vtune)
print vtune_v
ac dec 40 10 100meg
let loop = v(xb.vtune)/v(xa.vtune) - 1
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac loop_dc_db find loop_db at=100
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let pm_deg = 180 + crossover_phase
print pm_deg
.endc
.end
