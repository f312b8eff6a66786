shaper step response and biq2 tone phase, one side at code 13 with half set
.option method=gear reltol=1e-4
.param step=0.25 ftone=2.73meg

* supplies and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
xbias vcm vbank vp vn vtune vdd vdd vdd vdd vdd vdd 0 bias

* bank code 13 with half
vhigh high_source 0 {vdd}
vlow low_source 0 0
rhigh high_source high 1k
rlow low_source low 1k
* b4 b3 b2 b1 b0 bh and complements

* step from the s2d side, 5 ns edges through 2 kohm
vin in_source 0 dc 1.8 pwl(0 1.8 1u 1.8 1.005u {1.8+step})
rin in_source in 2k

* one side
xcr in crout low high high low high high high low low high low low vp vn vtune vbank vdd 0 cr
xbiq1 crout b1out low high high low high high high low low high low low vp vn vtune vbank vdd 0 biq1
xbiq2 b1out tone out low high high low high high high low low high low low vp vn vtune vbank vdd 0 biq2
xload out 0 cap_cmim w=5.8u l=5.8u  $ summer and buffer gates, about 50 fF

* tone held at vcm, ac drive for the phase
vtone tone_source vcm dc 0 ac 1
rtone tone_source tone 1k

* peak finder
edifference copy 0 out 0 1
cdifference copy slope 1p
rdifference slope 0 1k

.tran 0.5n 3u
.ac dec 200 100k 30meg
.meas tran base find v(out) at=0.99u
.meas tran top max v(out) from=1u to=3u
.meas tran bottom min v(out) from=1.4u to=3u
.meas tran tpeak when v(slope)=0 fall=1 from=1.05u
.meas tran tpeak_ns param='(tpeak-1.0025u)*1e9'
.meas tran peak_gain param='(top-base)/step'
.meas tran undershoot_pct param='100*(base-bottom)/(top-base)'
.meas tran crmax max v(crout) from=1u to=3u
.meas tran b1max max v(b1out) from=1u to=3u
.meas tran a2min min v(xbiq2.a) from=1u to=3u
.meas tran a1min min v(xbiq1.a) from=1u to=3u
.meas tran vcm_v find v(vcm) at=0.99u
.meas ac phase_tone find vp(out) at=ftone
.meas ac phase_tone_deg param='phase_tone*180/3.14159265'
.meas ac f90 when vp(out)=-1.5707963 fall=1
.meas ac f90_mhz param='f90*1e-6'
.meas ac gain_tone find vm(out) at=ftone
.end
