Transconductor A_V loop in place: biq2 input cell of one shaper side, and V_DS of every cell of that side
.option method=gear reltol=1e-4

* supplies, one bias cell a copy
vsupply supply 0 {vdd}
rsupply supply vdd 1
xbias_a vcm_a vbank_a vp_a vn_a vtune_a ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xbias_b vcm_b vbank_b vp_b vn_b vtune_b ib6 ib7 ib8 ib9 ib10 vdd 0 bias
rib1 vdd ib1 100k
rib2 vdd ib2 100k
rib3 vdd ib3 100k
rib4 vdd ib4 100k
rib5 vdd ib5 100k
rib6 vdd ib6 100k
rib7 vdd ib7 100k
rib8 vdd ib8 100k
rib9 vdd ib9 100k
rib10 vdd ib10 100k

* code 13 with the half unit, through 1 kohm
vhigh high_source 0 {vdd}
rhigh high_source high 1k
rlow low 0 1k

* one side each, input and tone at their own vcm through the s2d's and the tone's source impedance
rin_a vcm_a in_a 10k
rtone_a vcm_a tone_a 100k
xcr_a in_a cr_a low high high low high high high low low high low low vp_a vn_a vtune_a vbank_a vdd 0 cr
xbiq1_a cr_a b1_a low high high low high high high low low high low low vp_a vn_a vtune_a vbank_a vdd 0 biq1
xbiq2_a b1_a tone_a out_a low high high low high high high low low high low low vp_a vn_a vtune_a vbank_a vdd 0 biq2
xsum_a sum_a out_a out_a vp_a vn_a vtune_a vdd 0 summer
rin_b vcm_b in_b 10k
rtone_b vcm_b tone_b 100k
xcr_b in_b cr_b low high high low high high high low low high low low vp_b vn_b vtune_b vbank_b vdd 0 cr
xbiq1_b cr_b b1_b low high high low high high high low low high low low vp_b vn_b vtune_b vbank_b vdd 0 biq1
xbiq2_b b1_b tone_b out_b low high high low high high high low low high low low vp_b vn_b vtune_b vbank_b vdd 0 biq2
xsum_b sum_b out_b out_b vp_b vn_b vtune_b vdd 0 summer

* Blackman's impedance at x: copy a closes the loop, copy b holds the A_V drain at its DC
* point, so that Z_b / Z_a = 1 + T.
iinject_a 0 xbiq2_a.xin.x dc 0 ac 1
iinject_b 0 xbiq2_b.xin.x dc 0 ac 1
chold xbiq2_b.xin.drive 0 1

.control
op
let vds = vector(9)
let vds[0] = v(xcr_a.xload.x)
let vds[1] = v(xbiq1_a.xin.x)
let vds[2] = v(xbiq1_a.xloss.x)
let vds[3] = v(xbiq1_a.xint.x)
let vds[4] = v(xbiq1_a.xinv.x)
let vds[5] = v(xbiq2_a.xin.x)
let vds[6] = v(xbiq2_a.xloss.x)
let vds[7] = v(xbiq2_a.xint.x)
let vds[8] = v(xbiq2_a.xinv.x)
let vds_mean = mean(vds)
let vds_spread_pct = 100*(vecmax(vds) - vecmin(vds))/vds_mean
let av_margin_v = v(vtune_a) - v(xbiq2_a.xin.drive)
let sink_margin_v = v(xbiq2_a.xin.drive)
print vds_mean vds_spread_pct av_margin_v sink_margin_v

ac dec 40 1k 3g
let loop = v(xbiq2_b.xin.x)/v(xbiq2_a.xin.x) - 1
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac loop_dc_db find loop_db at=10e3
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
* cph unwraps from DC, where the loop may start a turn away
let pm_deg = 180 + crossover_phase - 360*floor((crossover_phase + 180)/360)
meas ac loop_tone_db find loop_db at=2.7e6
print pm_deg
.endc
.end
