g_m servo loop of the bias cell with every V_DS load of the channel, code 13 with the half unit
.include $ROOT/top/analog.spice
.option rshunt=1e12

vsup supply 0 {vdd}
rsup supply vdd 0.5
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 0.5

* the channel at code 13 and half
vhigh highsource 0 {vddd}
rhigh highsource high 50
rlow low 0 50
rstrobe strobe 0 50
rhold hold 0 50
cdet in 0 5p
ileak in 0 1n
rtone tone 0 1k
xa in tone outp outn low high high low high high strobe hold decision vdd vddd 0 analog
coutp outp 0 1p
coutn outn 0 1p

* Blackman's impedance at vtune: the first sweep closes the servo, the second holds its error
* node at the DC point through a large capacitor, so that Z_held / Z_closed = 1 + T.
iinject 0 xa.vtune dc 0 ac 1
chold xa.xbias.error hold_node 1
rswitch hold_node 0 1e12

.control
op
let vtune_v = v(xa.vtune)
print vtune_v
ac dec 40 10 100meg
alter rswitch 1m
ac dec 40 10 100meg
let loop = ac2.v(xa.vtune)/ac1.v(xa.vtune) - 1
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac loop_dc_db find loop_db at=100
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let pm_deg = 180 + crossover_phase
print pm_deg
.endc
.end
