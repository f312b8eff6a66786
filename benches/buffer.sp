output buffer: differential gain, cmrr at the tone, bandwidth, loop phase margin, linearity, settling, supply
.option method=gear reltol=1e-4
* side offsets put one input at vcm-0.62 V and the other at vcm+0.62 V on the largest level
.include $ROOT/top/tone.spice
.param ofsp=0.12 ofsn=-0.12 tone=0.025
.csparam ftone={ftone}
* ac switches: common-mode drive, differential drive
.param cmac=0 dmac=0

* supplies and the real bias cell; the buffer has its own supply branch for supply_ua
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbufsupply vdd vdd_buf 0
xbias vcm vbank vp vn vtune vdd vdd ib_buf vdd vdd vdd 0 bias

* inputs at vcm through the biq2 output impedance (70 kohm, 300 fF)
evcm vcm_copy 0 vcm 0 1
vtone tone_node vcm_copy dc 0 ac {cmac} sin(0 {tone} {ftone})
* differential staircase, 5 ns edges: 0, +1, 0.75, 0.5, 0.25, -0.25, -0.5, -0.75, -1, 0 V, 1.5 us each from 1 us
vdp srcp tone_node dc {ofsp} ac {dmac/2} pwl(0 {ofsp}
+ 1u {ofsp} 1.005u {ofsp+0.5}
+ 2.5u {ofsp+0.5} 2.505u {ofsp+0.375}
+ 4u {ofsp+0.375} 4.005u {ofsp+0.25}
+ 5.5u {ofsp+0.25} 5.505u {ofsp+0.125}
+ 7u {ofsp+0.125} 7.005u {ofsp-0.125}
+ 8.5u {ofsp-0.125} 8.505u {ofsp-0.25}
+ 10u {ofsp-0.25} 10.005u {ofsp-0.375}
+ 11.5u {ofsp-0.375} 11.505u {ofsp-0.5}
+ 13u {ofsp-0.5} 13.005u {ofsp})
vdn srcn tone_node dc {ofsn} ac {dmac/2} 180 pwl(0 {ofsn}
+ 1u {ofsn} 1.005u {ofsn-0.5}
+ 2.5u {ofsn-0.5} 2.505u {ofsn-0.375}
+ 4u {ofsn-0.375} 4.005u {ofsn-0.25}
+ 5.5u {ofsn-0.25} 5.505u {ofsn-0.125}
+ 7u {ofsn-0.125} 7.005u {ofsn+0.125}
+ 8.5u {ofsn+0.125} 8.505u {ofsn+0.25}
+ 10u {ofsn+0.25} 10.005u {ofsn+0.375}
+ 11.5u {ofsn+0.375} 11.505u {ofsn+0.5}
+ 13u {ofsn+0.5} 13.005u {ofsn})
rsp srcp inp 70k
csp inp 0 300f
rsn srcn inn 70k
csn inn 0 300f

* device under test, 1 pF pad load on each output
xdut inp inn outp outn ib_buf vdd_buf 0 buffer
cloadp outp 0 1p
cloadn outn 0 1p

* differences for the transient
bod od 0 v=v(outp)-v(outn)
bid id 0 v=v(inp)-v(inn)

.control
op
let supply_ua = i(vbufsupply)*1e6
let out_cm_v = (v(outp)+v(outn))/2
let in_cm_v = (v(inp)+v(inn))/2
let out_offset_mv = (v(outp)-v(outn)-v(inp)+v(inn))*1e3
let tail_p_v = v(xdut.tail_p)
let tail_n_v = v(xdut.tail_n)
let x_p_v = v(xdut.x_p)
let ib_v = v(ib_buf)
print supply_ua out_cm_v in_cm_v out_offset_mv tail_p_v tail_n_v x_p_v ib_v

* common-mode drive: differential output per common-mode input at the pins
alterparam cmac=1
reset
ac dec 40 10k 1g
let acm = (v(outp)-v(outn))/((v(inp)+v(inn))/2)
let acm_db_vec = db(acm)
meas ac acm_db find acm_db_vec at=$&ftone
set acm_db_keep = "$&acm_db"
* input capacitance under a common-mode drive: the 70 kohm current less the 300 fF current
let yin_cm = ((v(srcp)-v(inp))/70k - j(2*pi*frequency*300f)*v(inp))/v(inp)
let cin_cm_vec = imag(yin_cm)/(2*pi*frequency)*1e15
meas ac cin_cm_ff find cin_cm_vec at=$&ftone

* differential drive: gain, bandwidth, gain at the tone
alterparam cmac=0
alterparam dmac=1
reset
ac dec 40 10k 1g
let adm = (v(outp)-v(outn))/(v(inp)-v(inn))
let adm_mag = mag(adm)
let adm_db_vec = db(adm)
meas ac gain_diff find adm_mag at=100k
let bw_level = gain_diff/sqrt(2)
meas ac bw_hz when adm_mag=$&bw_level fall=1
let bw_mhz = bw_hz/1e6
meas ac adm_db find adm_db_vec at=$&ftone
meas ac peak_gain max adm_mag
let peaking_db = db(peak_gain/gain_diff)
let cmrr_db = adm_db - $acm_db_keep
let yin_dm = ((v(srcp)-v(inp))/70k - j(2*pi*frequency*300f)*v(inp))/v(inp)
let cin_dm_vec = imag(yin_dm)/(2*pi*frequency)*1e15
meas ac cin_dm_ff find cin_dm_vec at=$&ftone
print gain_diff bw_mhz peaking_db cmrr_db

* loop gain of each side from its closed-loop gain: a unity-gain follower has
* G = T/(1+T), so T = G/(1-G) with G taken from the gate of the input pair
alterparam dmac=1
reset
ac dec 40 10k 1g
let gain_p = v(outp)/v(inp)
let gain_n = v(outn)/v(inn)
let loop_p = gain_p/(1-gain_p)
let loop_n = gain_n/(1-gain_n)
let loop_p_db = db(loop_p)
let loop_n_db = db(loop_n)
let loop_p_ph = cph(loop_p)*180/pi
let loop_n_ph = cph(loop_n)*180/pi
meas ac fu_p when loop_p_db=0 fall=1
meas ac fu_n when loop_n_db=0 fall=1
meas ac ph_p find loop_p_ph at=fu_p
meas ac ph_n find loop_n_ph at=fu_n
meas ac loop_dc_db find loop_p_db at=10k
meas ac loop_tone_db find loop_p_db at=$&ftone
let pm_p_deg = 180 + ph_p
let pm_n_deg = 180 + ph_n
let pm_deg = pm_p_deg
if pm_n_deg < pm_p_deg
  let pm_deg = pm_n_deg
end
let fu_mhz = fu_p/1e6
print pm_deg pm_p_deg pm_n_deg fu_mhz loop_dc_db loop_tone_db

* transient: staircase with the 25 mV tone; each level is the mean over two tone periods
alterparam dmac=0
reset
tran 1n 14.5u 0 1n
let w = 1/$&ftone*2
meas tran y0 avg v(od) from=0.2u to=0.9407u
meas tran x0 avg v(id) from=0.2u to=0.9407u
meas tran y1 avg v(od) from=1.7493u to=2.49u
meas tran x1 avg v(id) from=1.7493u to=2.49u
meas tran y2 avg v(od) from=3.2493u to=3.99u
meas tran x2 avg v(id) from=3.2493u to=3.99u
meas tran y3 avg v(od) from=4.7493u to=5.49u
meas tran x3 avg v(id) from=4.7493u to=5.49u
meas tran y4 avg v(od) from=6.2493u to=6.99u
meas tran x4 avg v(id) from=6.2493u to=6.99u
meas tran y5 avg v(od) from=7.7493u to=8.49u
meas tran x5 avg v(id) from=7.7493u to=8.49u
meas tran y6 avg v(od) from=9.2493u to=9.99u
meas tran x6 avg v(id) from=9.2493u to=9.99u
meas tran y7 avg v(od) from=10.7493u to=11.49u
meas tran x7 avg v(id) from=10.7493u to=11.49u
meas tran y8 avg v(od) from=12.2493u to=12.99u
meas tran x8 avg v(id) from=12.2493u to=12.99u
meas tran y9 avg v(od) from=13.7493u to=14.49u
meas tran x9 avg v(id) from=13.7493u to=14.49u
let xs = vector(10)
let ys = vector(10)
let xs[0] = x0
let xs[1] = x1
let xs[2] = x2
let xs[3] = x3
let xs[4] = x4
let xs[5] = x5
let xs[6] = x6
let xs[7] = x7
let xs[8] = x8
let xs[9] = x9
let ys[0] = y0
let ys[1] = y1
let ys[2] = y2
let ys[3] = y3
let ys[4] = y4
let ys[5] = y5
let ys[6] = y6
let ys[7] = y7
let ys[8] = y8
let ys[9] = y9
let mx = mean(xs)
let my = mean(ys)
let gain_tran = mean((xs-mx)*(ys-my))/mean((xs-mx)*(xs-mx))
let resid = ys - my - gain_tran*(xs-mx)
* of a 1 V full scale (the largest differential output)
let nonlin_pct = 100*vecmax(abs(resid))/1.0
print gain_tran nonlin_pct
print xs ys resid

* settling of the 0 to 1 V differential step at 1 us (source edge), to 1 % and 0.1 %
let err = abs(v(od) - y1)
meas tran t_set1 when err=0.01 cross=last from=1u to=2.45u
meas tran t_set01 when err=0.001 cross=last from=1u to=2.45u
let settle_ns = (t_set1 - 1u)*1e9
let settle01_ns = (t_set01 - 1u)*1e9
meas tran od_max max v(od) from=1u to=1.5u
* lag of the buffer alone: output against its own input pins at half the step
let mid_in = (x0+x1)/2
let mid_out = (y0+y1)/2
meas tran t_in50 when v(id)=$&mid_in rise=1 from=1u to=2u
meas tran t_out50 when v(od)=$&mid_out rise=1 from=1u to=2u
let lag_ns = (t_out50 - t_in50)*1e9
let overshoot_pct = 100*(od_max - y1)/(y1 - y0)
meas tran outp_max max v(outp)
meas tran outp_min min v(outp)
meas tran outn_max max v(outn)
meas tran outn_min min v(outn)
meas tran tail_min_p min v(xdut.tail_p)
meas tran tail_min_n min v(xdut.tail_n)
let vds_fb_p = v(xdut.d_p)-v(xdut.tail_p)
let vds_fb_n = v(xdut.d_n)-v(xdut.tail_n)
let vds_in_p = v(xdut.x_p)-v(xdut.tail_p)
let vds_in_n = v(xdut.x_n)-v(xdut.tail_n)
meas tran vds_fb_min_p min vds_fb_p
meas tran vds_fb_min_n min vds_fb_n
meas tran vds_in_min_p min vds_in_p
meas tran vds_in_min_n min vds_in_n
print lag_ns settle_ns settle01_ns overshoot_pct outp_max outp_min outn_max outn_min tail_min_p tail_min_n vds_fb_min_p vds_fb_min_n vds_in_min_p vds_in_min_n
.endc
.end
