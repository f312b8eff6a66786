Vilcor channel: supply ramp, reset, calibration, then a train of pulses
.include $ROOT/top/vilcor.spice
.include $ROOT/top/tone.spice
* The off bank plates and the filtered bias nodes float but for leakage, which at -40 C is so
* small that every time step needs many Newton iterations. 1 Tohm from every node to ground
* (a few pA) cut the ss_cold run from 6.5 to 1 minute for the first 12 us.
.option method=gear reltol=5e-4 abstol=1e-12 vntol=1e-6 itl4=50 rshunt=1e12

* schedule
.param trel=20u tfirst=70u tgap=10u tstop=142u
.param ctest=100f edge=5n
.param q1=2f q2=5f q3=10f q4=20f q5=30f q6=40f q7=50f
.param t1=tfirst t2='tfirst+tgap' t3='tfirst+2*tgap' t4='tfirst+3*tgap'
.param t5='tfirst+4*tgap' t6='tfirst+5*tgap' t7='tfirst+6*tgap'
.param v1='-q1/ctest' v2='v1-q2/ctest' v3='v2-q3/ctest' v4='v3-q4/ctest'
.param v5='v4-q5/ctest' v6='v5-q6/ctest' v7='v6-q7/ctest'

* supplies, ramped over 10 us, then a 100 mV step toward the middle of the range after the pulses
.param tstep=136u dstep='vdd < 3.3 ? 0.1 : -0.1'
vsup supply 0 pwl(0 0 10u {vdd} {tstep} {vdd} 'tstep+100n' 'vdd+dstep')
rsup supply vdd 0.5
vsupd supplyd 0 pwl(0 0 10u {vddd})
rsupd supplyd vddd 0.5

* detector: 5 pF, 1 nA of leakage with its shot noise (2qI over 50 ns samples, 10 MHz wide)
cdet in 0 5p
ileak in 0 dc 1n trrandom(2 50n 0 0.0566n 1n)

* charge injection, electrons, through a test capacitor
vinj injsource 0 pwl(0 0 't1-edge/2' 0 't1+edge/2' {v1} 't2-edge/2' {v1} 't2+edge/2' {v2}
+ 't3-edge/2' {v2} 't3+edge/2' {v3} 't4-edge/2' {v3} 't4+edge/2' {v4} 't5-edge/2' {v4} 't5+edge/2' {v5}
+ 't6-edge/2' {v5} 't6+edge/2' {v6} 't7-edge/2' {v6} 't7+edge/2' {v7})
rinj injsource inj 50
cinj inj in {ctest}

* tone through 1 kohm
vtone tonesource 0 dc 0 sin(0 50m {ftone})
rtone tonesource tone 1k

* logic inputs through 50 ohm, 2 ns edges
vclk clksource 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clksource clk 50
vrst rstsource 0 pwl(0 0 'trel-1n' 0 'trel+1n' {vddd})
rrst rstsource rst_n 50
rcal cal_req 0 50
rmanual manual 0 50
rcode4 code_in4 0 50
rcode3 code_in3 0 50
rcode2 code_in2 0 50
rcode1 code_in1 0 50
rcode0 code_in0 0 50

xdut in tone outp outn clk rst_n cal_req manual code_in4 code_in3 code_in2 code_in1 code_in0
+ code4 code3 code2 code1 code0 done err vdd vddd 0 vilcor

* loads
coutp outp 0 1p
coutn outn 0 1p
cdone done 0 10f
cerr err 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

.tran 2n {tstop} 0 5n

.meas tran release param='trel'
.meas tran supply_v param='vdd'
.meas tran logic_v param='vddd'
.meas tran inject_1 param='t1'
.meas tran inject_2 param='t2'
.meas tran inject_3 param='t3'
.meas tran inject_4 param='t4'
.meas tran inject_5 param='t5'
.meas tran inject_6 param='t6'
.meas tran inject_7 param='t7'
.meas tran charge_1 param='q1*1e15'
.meas tran charge_2 param='q2*1e15'
.meas tran charge_3 param='q3*1e15'
.meas tran charge_4 param='q4*1e15'
.meas tran charge_5 param='q5*1e15'
.meas tran charge_6 param='q6*1e15'
.meas tran charge_7 param='q7*1e15'
.meas tran tone_hz param='ftone'
.meas tran supply_step param='tstep'
.meas tran supply_step_v param='dstep'

.save v(outp) v(outn) v(xdut.xanalog.csa_out) v(done) v(err) v(code4) v(code3) v(code2) v(code1) v(code0)
.save i(vsup) i(vsupd) v(xdut.xanalog.shp) v(xdut.xanalog.shn)
.save v(xdut.xanalog.detp) v(xdut.xanalog.detn) v(xdut.strobe)

* switched plates of the biq1 banks, for the off switches' gate-source voltage
.save v(xdut.xanalog.xbiq1p.xca.p4) v(xdut.xanalog.xbiq1p.xca.p3) v(xdut.xanalog.xbiq1p.xca.p2) v(xdut.xanalog.xbiq1p.xca.p1) v(xdut.xanalog.xbiq1p.xca.p0)
.save v(xdut.xanalog.xbiq1p.xcb.p4) v(xdut.xanalog.xbiq1p.xcb.p3) v(xdut.xanalog.xbiq1p.xcb.p2) v(xdut.xanalog.xbiq1p.xcb.p1) v(xdut.xanalog.xbiq1p.xcb.p0)
.save v(xdut.xanalog.xbiq1n.xca.p4) v(xdut.xanalog.xbiq1n.xca.p3) v(xdut.xanalog.xbiq1n.xca.p2) v(xdut.xanalog.xbiq1n.xca.p1) v(xdut.xanalog.xbiq1n.xca.p0)
.save v(xdut.xanalog.xbiq1n.xcb.p4) v(xdut.xanalog.xbiq1n.xcb.p3) v(xdut.xanalog.xbiq1n.xcb.p2) v(xdut.xanalog.xbiq1n.xcb.p1) v(xdut.xanalog.xbiq1n.xcb.p0)

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
let vcsa = v(xdut.xanalog.csa_out)
let isup = -i(vsup)
let isupd = -i(vsupd)
let vshaper = (v(xdut.xanalog.shp) + v(xdut.xanalog.shn))/2
let vdetector = v(xdut.xanalog.detp) - v(xdut.xanalog.detn)
let strobe = v(xdut.strobe)
foreach side p n
  foreach bank a b
    foreach bit 4 3 2 1 0
      let plate_{$side}{$bank}{$bit} = v(xdut.xanalog.xbiq1{$side}.xc{$bank}.p{$bit})
    end
  end
end
wrdata channel.dat vout vcsa done err code4 code3 code2 code1 code0 isup isupd vshaper vdetector strobe plate_pa4 plate_pa3 plate_pa2 plate_pa1 plate_pa0 plate_pb4 plate_pb3 plate_pb2 plate_pb1 plate_pb0 plate_na4 plate_na3 plate_na2 plate_na1 plate_na0 plate_nb4 plate_nb3 plate_nb2 plate_nb1 plate_nb0
.endc
.end
