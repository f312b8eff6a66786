Vilcor channel: calibration, then a search on cal_req with 50 fC pulses arriving, and the tone changed
.include $ROOT/top/vilcor.spice
.include $ROOT/top/tone.spice
.option method=gear reltol=5e-4 abstol=1e-12 vntol=1e-6 itl4=50 rshunt=1e12

* schedule
* The first search ends about 62.5 us after the start. cal_req rises at 66 us, and the second
* search runs from about 68 to 110 us, with a 50 fC pulse every 4 us from 70 us.
.param trel=20u treq=66u tchange=64u tstop=118u
.param ctest=100f edge=5n q=50f step='-q/ctest'
.param tone_after=50m

* supplies, ramped over 10 us
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 0.5
vsupd supplyd 0 pwl(0 0 10u {vddd})
rsupd supplyd vddd 0.5

* detector: 5 pF and 1 nA of leakage
cdet in 0 5p
ileak in 0 dc 1n

* charge injection during the second search
vinj injsource 0 pwl(0 0 '70u-edge/2' 0 '70u+edge/2' {step} '74u-edge/2' {step} '74u+edge/2' {2*step}
+ '78u-edge/2' {2*step} '78u+edge/2' {3*step} '82u-edge/2' {3*step} '82u+edge/2' {4*step}
+ '86u-edge/2' {4*step} '86u+edge/2' {5*step} '90u-edge/2' {5*step} '90u+edge/2' {6*step}
+ '94u-edge/2' {6*step} '94u+edge/2' {7*step} '98u-edge/2' {7*step} '98u+edge/2' {8*step}
+ '102u-edge/2' {8*step} '102u+edge/2' {9*step} '106u-edge/2' {9*step} '106u+edge/2' {10*step})
rinj injsource inj 50
cinj inj in {ctest}

* tone through 1 kohm, 50 mV until tchange and tone_after from there, ramped over one period
btone tonesource 0 v = (time < {tchange} ? 50m : (time > {tchange+1/ftone} ? {tone_after} : 50m+({tone_after}-50m)*(time-{tchange})*{ftone}))*sin(2*pi*{ftone}*time)
rtone tonesource tone 1k

* logic inputs through 50 ohm, 2 ns edges
vclk clksource 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clksource clk 50
vrst rstsource 0 pwl(0 0 'trel-1n' 0 'trel+1n' {vddd})
rrst rstsource rst_n 50
vreq reqsource 0 pwl(0 0 'treq-1n' 0 'treq+1n' {vddd} 'treq+3u-1n' {vddd} 'treq+3u+1n' 0)
rreq reqsource cal_req 50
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

.save v(done) v(err) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 5n {tstop} 0 5n

* codes before the request and at the end
.meas tran b4_first find v(code4) at=65u
.meas tran b3_first find v(code3) at=65u
.meas tran b2_first find v(code2) at=65u
.meas tran b1_first find v(code1) at=65u
.meas tran b0_first find v(code0) at=65u
.meas tran b4_second find v(code4) at={tstop-1u}
.meas tran b3_second find v(code3) at={tstop-1u}
.meas tran b2_second find v(code2) at={tstop-1u}
.meas tran b1_second find v(code1) at={tstop-1u}
.meas tran b0_second find v(code0) at={tstop-1u}
.meas tran err_level find v(err) at={tstop-1u}
.meas tran done_first find v(done) at=65u
.meas tran done_searching find v(done) at=90u
.meas tran done_level find v(done) at={tstop-1u}
.meas tran code_first param='16*(b4_first > vddd/2) + 8*(b3_first > vddd/2) + 4*(b2_first > vddd/2) + 2*(b1_first > vddd/2) + (b0_first > vddd/2)'
.meas tran code_second param='16*(b4_second > vddd/2) + 8*(b3_second > vddd/2) + 4*(b2_second > vddd/2) + 2*(b1_second > vddd/2) + (b0_second > vddd/2)'
.meas tran code_change param='abs(code_second-code_first)'
.meas tran err_end param='err_level > vddd/2'
.meas tran searched param='(done_first > vddd/2) * (done_searching < vddd/2) * (done_level > vddd/2)'
.end
