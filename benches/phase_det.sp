Phase detector: systematic offset from summer and replica inputs to the filtered output, real bias
.include $ROOT/top/tone.spice
.param period={1/ftone}
.param settle=6u window={6*period} stop={settle+window+10n}
.csparam ftone={ftone} settle={settle} window={window} stop={stop}
.param tone=50m

* A summer input sits about 18 degrees behind its source (70k into 312 fF, with the tone on
* its quiet return) and the coupled tone 3.4 degrees ahead of its own, so the sources lag by
* the wanted phase less 21.4 degrees. The lag is a delay, so that every source starts at a
* zero crossing and the couplings start without a step.
.param skew=21.4
.param gain_node=1.19

* The default sparse solver reorders at almost every step at ss_cold and runs 20 times slower.
.options klu

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic vddd 0 {vddd}

* one copy: bias cell, summer, replica summer, detector and comparator
.subckt chain tonesource outp outn vdd vsum vdet vddd vss amplitude=22m lag=90
xbias vcm vbank vp vn vtune vdd vdd vdd ib_det ib_cmp vdd vss bias

* quiet copies of vcm for the stimulus
* The summer-side source and the tone's return each have their own, because their tone
* currents would otherwise reach the replica's second input or the other side.
xr_quiet vcm quiet vss rhigh w=0.5u l=3400u b=0  $ 10 Mohm
xc_quiet quiet vss cap_cmim w=58u l=58u  $ 5 pF
xr_return_quiet vcm return_quiet vss rhigh w=0.5u l=3400u b=0
xc_return_quiet return_quiet vss cap_cmim w=58u l=58u

* summer inputs through the biq2 output impedance
vsig sigsource quiet sin(0 {amplitude*gain_node} {ftone} {(lag-skew)/(360*ftone)} 0 0)
xr_in1 sigsource in1 vss rppd w=0.5u l=136u b=0  $ 70k
xr_in2 sigsource in2 vss rppd w=0.5u l=136u b=0
xc_in1 in1 vss cap_cmim w=14.1u l=14.1u  $ 300 fF
xc_in2 in2 vss cap_cmim w=14.1u l=14.1u

* tone through 1k, its coupling and its return
xr_tone tonesource tone vss rppd w=2u l=7.7u b=0  $ 1k
xc_tone tone toneac cap_cmim w=26u l=26u  $ 1 pF
xr_return toneac return_quiet vss rhigh w=0.5u l=370u b=0  $ about 1 Mohm

xsum sum in1 in2 vp vn vtune vsum vss summer
xrep rep toneac vcm vp vn vtune vsum vss summer
xdet sum rep outp outn ib_det vdet vss phase_det

* comparator as load, strobe held low
vstrobe strobe_source vss 0
rstrobe strobe_source strobe 10k
xcmp outn outp strobe decision ib_cmp vdd vddd vss comparator
.ends

* tone, and the copies at 85 to 95 degrees for 22 mV and at 87 and 93 for 15 and 30 mV
vtone tonesource 0 sin(0 {tone} {ftone} 0 0 0)
xc1 tonesource outp1 outn1 vdd vsum1 vdet1 vddd 0 chain amplitude=22m lag=85
xc2 tonesource outp2 outn2 vdd vsum2 vdet2 vddd 0 chain amplitude=22m lag=88
xc3 tonesource outp3 outn3 vdd vsum3 vdet3 vddd 0 chain amplitude=22m lag=90
xc4 tonesource outp4 outn4 vdd vsum4 vdet4 vddd 0 chain amplitude=22m lag=92
xc5 tonesource outp5 outn5 vdd vsum5 vdet5 vddd 0 chain amplitude=22m lag=95
xc6 tonesource outp6 outn6 vdd vsum6 vdet6 vddd 0 chain amplitude=15m lag=87
xc7 tonesource outp7 outn7 vdd vsum7 vdet7 vddd 0 chain amplitude=15m lag=93
xc8 tonesource outp8 outn8 vdd vsum8 vdet8 vddd 0 chain amplitude=30m lag=87
xc9 tonesource outp9 outn9 vdd vsum9 vdet9 vddd 0 chain amplitude=30m lag=93

* supply meters, detector and both summers apart
vmdet1 vdd vdet1 0
vmsum1 vdd vsum1 0
vmdet2 vdd vdet2 0
vmsum2 vdd vsum2 0
vmdet3 vdd vdet3 0
vmsum3 vdd vsum3 0
vmdet4 vdd vdet4 0
vmsum4 vdd vsum4 0
vmdet5 vdd vdet5 0
vmsum5 vdd vsum5 0
vmdet6 vdd vdet6 0
vmsum6 vdd vsum6 0
vmdet7 vdd vdet7 0
vmsum7 vdd vsum7 0
vmdet8 vdd vdet8 0
vmsum8 vdd vsum8 0
vmdet9 vdd vdet9 0
vmsum9 vdd vsum9 0

.control
op
let vcm_v = v(xc3.vcm)
let quiet_offset_mv = 1000*(v(xc3.quiet)-v(xc3.vcm))
print vcm_v quiet_offset_mv

* saturation margins of copy 3 at the balanced operating point
let sat_op_input_mv = 1000*(@n.xc3.xdet.xsig.xm1.nsg13_hv_pmos[vds]-@n.xc3.xdet.xsig.xm1.nsg13_hv_pmos[vdss])
let sat_op_stage_mv = 1000*(@n.xc3.xdet.xsig.xm5.nsg13_hv_pmos[vds]-@n.xc3.xdet.xsig.xm5.nsg13_hv_pmos[vdss])
let sat_op_high_mv = 1000*(@n.xc3.xdet.xsig.xm8.nsg13_hv_pmos[vds]-@n.xc3.xdet.xsig.xm8.nsg13_hv_pmos[vdss])
let sat_op_low_mv = 1000*(@n.xc3.xdet.xsig.xm10.nsg13_hv_pmos[vds]-@n.xc3.xdet.xsig.xm10.nsg13_hv_pmos[vdss])
let sat_op_pair_a_mv = 1000*(@n.xc3.xdet.xa1.nsg13_hv_pmos[vds]-@n.xc3.xdet.xa1.nsg13_hv_pmos[vdss])
let sat_op_pair_b_mv = 1000*(@n.xc3.xdet.xb1.nsg13_hv_pmos[vds]-@n.xc3.xdet.xb1.nsg13_hv_pmos[vdss])
let sat_op_quad_a_mv = 1000*(@n.xc3.xdet.xa3.nsg13_hv_pmos[vds]-@n.xc3.xdet.xa3.nsg13_hv_pmos[vdss])
let sat_op_quad_b_mv = 1000*(@n.xc3.xdet.xb3.nsg13_hv_pmos[vds]-@n.xc3.xdet.xb3.nsg13_hv_pmos[vdss])
print sat_op_input_mv sat_op_stage_mv sat_op_high_mv sat_op_low_mv sat_op_pair_a_mv sat_op_pair_b_mv sat_op_quad_a_mv sat_op_quad_b_mv
let vdss_stage = @n.xc3.xdet.xsig.xm4.nsg13_hv_pmos[vdss]
set vdss_stage_value = "$&vdss_stage"
let vdss_high = @n.xc3.xdet.xsig.xm8.nsg13_hv_pmos[vdss]
set vdss_high_value = "$&vdss_high"
let vdss_pair = @n.xc3.xdet.xb1.nsg13_hv_pmos[vdss]
set vdss_pair_value = "$&vdss_pair"

save v(outp1) v(outn1) v(xc1.in1) v(xc1.toneac) v(outp2) v(outn2) v(xc2.in1) v(xc2.toneac) v(outp3) v(outn3) v(xc3.in1) v(xc3.toneac) v(outp4) v(outn4) v(xc4.in1) v(xc4.toneac) v(outp5) v(outn5) v(xc5.in1) v(xc5.toneac) v(outp6) v(outn6) v(xc6.in1) v(xc6.toneac) v(outp7) v(outn7) v(xc7.in1) v(xc7.toneac) v(outp8) v(outn8) v(xc8.in1) v(xc8.toneac) v(outp9) v(outn9) v(xc9.in1) v(xc9.toneac) v(xc3.xdet.xsig.input) v(xc3.xdet.sig_hip) v(xc3.xdet.sig_hin) v(xc6.xdet.xsig.input) v(xc6.xdet.sig_hip) v(xc6.xdet.sig_hin) v(xc8.xdet.xsig.input) v(xc8.xdet.sig_hip) v(xc8.xdet.sig_hin) v(xc3.xdet.xref.input) v(xc3.xdet.ref_hip) v(xc3.xdet.ref_hin) i(vmdet3) i(vmsum3) v(xc3.sum) v(xc3.rep) v(xc3.xdet.xsig.tail2) v(xc3.xdet.xsig.second_p) v(xc3.xdet.xsig.tail4) v(xc3.xdet.sig_hip) v(xc3.xdet.tail_b) v(xc3.xdet.upper_b1)
tran 0.5n $&stop 0 0.5n

* tone phasors over whole periods
let t1 = $&settle
let t2 = $&settle + $&window
let sine = sin(2*pi*$&ftone*time)
let cosine = cos(2*pi*$&ftone*time)
meas tran summer_in1_mean avg v(xc1.in1) from=$&t1 to=$&t2
let summer_in1_sin = (v(xc1.in1)-summer_in1_mean)*sine
let summer_in1_cos = (v(xc1.in1)-summer_in1_mean)*cosine
meas tran summer_in1_s integ summer_in1_sin from=$&t1 to=$&t2
meas tran summer_in1_c integ summer_in1_cos from=$&t1 to=$&t2
let summer_in1_z = summer_in1_s + j(summer_in1_c)
let summer_in1_mv = 2000*mag(summer_in1_z)/$&window
meas tran tone_in1_mean avg v(xc1.toneac) from=$&t1 to=$&t2
let tone_in1_sin = (v(xc1.toneac)-tone_in1_mean)*sine
let tone_in1_cos = (v(xc1.toneac)-tone_in1_mean)*cosine
meas tran tone_in1_s integ tone_in1_sin from=$&t1 to=$&t2
meas tran tone_in1_c integ tone_in1_cos from=$&t1 to=$&t2
let tone_in1_z = tone_in1_s + j(tone_in1_c)
let tone_in1_mv = 2000*mag(tone_in1_z)/$&window
let lag1_deg = 180/pi*ph(tone_in1_z/summer_in1_z)
let out1 = 1000*(v(outp1)-v(outn1))
meas tran out1_mv avg out1 from=$&t1 to=$&t2
meas tran summer_in2_mean avg v(xc2.in1) from=$&t1 to=$&t2
let summer_in2_sin = (v(xc2.in1)-summer_in2_mean)*sine
let summer_in2_cos = (v(xc2.in1)-summer_in2_mean)*cosine
meas tran summer_in2_s integ summer_in2_sin from=$&t1 to=$&t2
meas tran summer_in2_c integ summer_in2_cos from=$&t1 to=$&t2
let summer_in2_z = summer_in2_s + j(summer_in2_c)
let summer_in2_mv = 2000*mag(summer_in2_z)/$&window
meas tran tone_in2_mean avg v(xc2.toneac) from=$&t1 to=$&t2
let tone_in2_sin = (v(xc2.toneac)-tone_in2_mean)*sine
let tone_in2_cos = (v(xc2.toneac)-tone_in2_mean)*cosine
meas tran tone_in2_s integ tone_in2_sin from=$&t1 to=$&t2
meas tran tone_in2_c integ tone_in2_cos from=$&t1 to=$&t2
let tone_in2_z = tone_in2_s + j(tone_in2_c)
let tone_in2_mv = 2000*mag(tone_in2_z)/$&window
let lag2_deg = 180/pi*ph(tone_in2_z/summer_in2_z)
let out2 = 1000*(v(outp2)-v(outn2))
meas tran out2_mv avg out2 from=$&t1 to=$&t2
meas tran summer_in3_mean avg v(xc3.in1) from=$&t1 to=$&t2
let summer_in3_sin = (v(xc3.in1)-summer_in3_mean)*sine
let summer_in3_cos = (v(xc3.in1)-summer_in3_mean)*cosine
meas tran summer_in3_s integ summer_in3_sin from=$&t1 to=$&t2
meas tran summer_in3_c integ summer_in3_cos from=$&t1 to=$&t2
let summer_in3_z = summer_in3_s + j(summer_in3_c)
let summer_in3_mv = 2000*mag(summer_in3_z)/$&window
meas tran tone_in3_mean avg v(xc3.toneac) from=$&t1 to=$&t2
let tone_in3_sin = (v(xc3.toneac)-tone_in3_mean)*sine
let tone_in3_cos = (v(xc3.toneac)-tone_in3_mean)*cosine
meas tran tone_in3_s integ tone_in3_sin from=$&t1 to=$&t2
meas tran tone_in3_c integ tone_in3_cos from=$&t1 to=$&t2
let tone_in3_z = tone_in3_s + j(tone_in3_c)
let tone_in3_mv = 2000*mag(tone_in3_z)/$&window
let lag3_deg = 180/pi*ph(tone_in3_z/summer_in3_z)
let out3 = 1000*(v(outp3)-v(outn3))
meas tran out3_mv avg out3 from=$&t1 to=$&t2
meas tran summer_in4_mean avg v(xc4.in1) from=$&t1 to=$&t2
let summer_in4_sin = (v(xc4.in1)-summer_in4_mean)*sine
let summer_in4_cos = (v(xc4.in1)-summer_in4_mean)*cosine
meas tran summer_in4_s integ summer_in4_sin from=$&t1 to=$&t2
meas tran summer_in4_c integ summer_in4_cos from=$&t1 to=$&t2
let summer_in4_z = summer_in4_s + j(summer_in4_c)
let summer_in4_mv = 2000*mag(summer_in4_z)/$&window
meas tran tone_in4_mean avg v(xc4.toneac) from=$&t1 to=$&t2
let tone_in4_sin = (v(xc4.toneac)-tone_in4_mean)*sine
let tone_in4_cos = (v(xc4.toneac)-tone_in4_mean)*cosine
meas tran tone_in4_s integ tone_in4_sin from=$&t1 to=$&t2
meas tran tone_in4_c integ tone_in4_cos from=$&t1 to=$&t2
let tone_in4_z = tone_in4_s + j(tone_in4_c)
let tone_in4_mv = 2000*mag(tone_in4_z)/$&window
let lag4_deg = 180/pi*ph(tone_in4_z/summer_in4_z)
let out4 = 1000*(v(outp4)-v(outn4))
meas tran out4_mv avg out4 from=$&t1 to=$&t2
meas tran summer_in5_mean avg v(xc5.in1) from=$&t1 to=$&t2
let summer_in5_sin = (v(xc5.in1)-summer_in5_mean)*sine
let summer_in5_cos = (v(xc5.in1)-summer_in5_mean)*cosine
meas tran summer_in5_s integ summer_in5_sin from=$&t1 to=$&t2
meas tran summer_in5_c integ summer_in5_cos from=$&t1 to=$&t2
let summer_in5_z = summer_in5_s + j(summer_in5_c)
let summer_in5_mv = 2000*mag(summer_in5_z)/$&window
meas tran tone_in5_mean avg v(xc5.toneac) from=$&t1 to=$&t2
let tone_in5_sin = (v(xc5.toneac)-tone_in5_mean)*sine
let tone_in5_cos = (v(xc5.toneac)-tone_in5_mean)*cosine
meas tran tone_in5_s integ tone_in5_sin from=$&t1 to=$&t2
meas tran tone_in5_c integ tone_in5_cos from=$&t1 to=$&t2
let tone_in5_z = tone_in5_s + j(tone_in5_c)
let tone_in5_mv = 2000*mag(tone_in5_z)/$&window
let lag5_deg = 180/pi*ph(tone_in5_z/summer_in5_z)
let out5 = 1000*(v(outp5)-v(outn5))
meas tran out5_mv avg out5 from=$&t1 to=$&t2
meas tran summer_in6_mean avg v(xc6.in1) from=$&t1 to=$&t2
let summer_in6_sin = (v(xc6.in1)-summer_in6_mean)*sine
let summer_in6_cos = (v(xc6.in1)-summer_in6_mean)*cosine
meas tran summer_in6_s integ summer_in6_sin from=$&t1 to=$&t2
meas tran summer_in6_c integ summer_in6_cos from=$&t1 to=$&t2
let summer_in6_z = summer_in6_s + j(summer_in6_c)
let summer_in6_mv = 2000*mag(summer_in6_z)/$&window
meas tran tone_in6_mean avg v(xc6.toneac) from=$&t1 to=$&t2
let tone_in6_sin = (v(xc6.toneac)-tone_in6_mean)*sine
let tone_in6_cos = (v(xc6.toneac)-tone_in6_mean)*cosine
meas tran tone_in6_s integ tone_in6_sin from=$&t1 to=$&t2
meas tran tone_in6_c integ tone_in6_cos from=$&t1 to=$&t2
let tone_in6_z = tone_in6_s + j(tone_in6_c)
let tone_in6_mv = 2000*mag(tone_in6_z)/$&window
let lag6_deg = 180/pi*ph(tone_in6_z/summer_in6_z)
let out6 = 1000*(v(outp6)-v(outn6))
meas tran out6_mv avg out6 from=$&t1 to=$&t2
meas tran summer_in7_mean avg v(xc7.in1) from=$&t1 to=$&t2
let summer_in7_sin = (v(xc7.in1)-summer_in7_mean)*sine
let summer_in7_cos = (v(xc7.in1)-summer_in7_mean)*cosine
meas tran summer_in7_s integ summer_in7_sin from=$&t1 to=$&t2
meas tran summer_in7_c integ summer_in7_cos from=$&t1 to=$&t2
let summer_in7_z = summer_in7_s + j(summer_in7_c)
let summer_in7_mv = 2000*mag(summer_in7_z)/$&window
meas tran tone_in7_mean avg v(xc7.toneac) from=$&t1 to=$&t2
let tone_in7_sin = (v(xc7.toneac)-tone_in7_mean)*sine
let tone_in7_cos = (v(xc7.toneac)-tone_in7_mean)*cosine
meas tran tone_in7_s integ tone_in7_sin from=$&t1 to=$&t2
meas tran tone_in7_c integ tone_in7_cos from=$&t1 to=$&t2
let tone_in7_z = tone_in7_s + j(tone_in7_c)
let tone_in7_mv = 2000*mag(tone_in7_z)/$&window
let lag7_deg = 180/pi*ph(tone_in7_z/summer_in7_z)
let out7 = 1000*(v(outp7)-v(outn7))
meas tran out7_mv avg out7 from=$&t1 to=$&t2
meas tran summer_in8_mean avg v(xc8.in1) from=$&t1 to=$&t2
let summer_in8_sin = (v(xc8.in1)-summer_in8_mean)*sine
let summer_in8_cos = (v(xc8.in1)-summer_in8_mean)*cosine
meas tran summer_in8_s integ summer_in8_sin from=$&t1 to=$&t2
meas tran summer_in8_c integ summer_in8_cos from=$&t1 to=$&t2
let summer_in8_z = summer_in8_s + j(summer_in8_c)
let summer_in8_mv = 2000*mag(summer_in8_z)/$&window
meas tran tone_in8_mean avg v(xc8.toneac) from=$&t1 to=$&t2
let tone_in8_sin = (v(xc8.toneac)-tone_in8_mean)*sine
let tone_in8_cos = (v(xc8.toneac)-tone_in8_mean)*cosine
meas tran tone_in8_s integ tone_in8_sin from=$&t1 to=$&t2
meas tran tone_in8_c integ tone_in8_cos from=$&t1 to=$&t2
let tone_in8_z = tone_in8_s + j(tone_in8_c)
let tone_in8_mv = 2000*mag(tone_in8_z)/$&window
let lag8_deg = 180/pi*ph(tone_in8_z/summer_in8_z)
let out8 = 1000*(v(outp8)-v(outn8))
meas tran out8_mv avg out8 from=$&t1 to=$&t2
meas tran summer_in9_mean avg v(xc9.in1) from=$&t1 to=$&t2
let summer_in9_sin = (v(xc9.in1)-summer_in9_mean)*sine
let summer_in9_cos = (v(xc9.in1)-summer_in9_mean)*cosine
meas tran summer_in9_s integ summer_in9_sin from=$&t1 to=$&t2
meas tran summer_in9_c integ summer_in9_cos from=$&t1 to=$&t2
let summer_in9_z = summer_in9_s + j(summer_in9_c)
let summer_in9_mv = 2000*mag(summer_in9_z)/$&window
meas tran tone_in9_mean avg v(xc9.toneac) from=$&t1 to=$&t2
let tone_in9_sin = (v(xc9.toneac)-tone_in9_mean)*sine
let tone_in9_cos = (v(xc9.toneac)-tone_in9_mean)*cosine
meas tran tone_in9_s integ tone_in9_sin from=$&t1 to=$&t2
meas tran tone_in9_c integ tone_in9_cos from=$&t1 to=$&t2
let tone_in9_z = tone_in9_s + j(tone_in9_c)
let tone_in9_mv = 2000*mag(tone_in9_z)/$&window
let lag9_deg = 180/pi*ph(tone_in9_z/summer_in9_z)
let out9 = 1000*(v(outp9)-v(outn9))
meas tran out9_mv avg out9 from=$&t1 to=$&t2

* summer and replica phase, each from its input
meas tran summer_out_mean avg v(xc3.sum) from=$&t1 to=$&t2
let summer_out_sin = (v(xc3.sum)-summer_out_mean)*sine
let summer_out_cos = (v(xc3.sum)-summer_out_mean)*cosine
meas tran summer_out_s integ summer_out_sin from=$&t1 to=$&t2
meas tran summer_out_c integ summer_out_cos from=$&t1 to=$&t2
let summer_out_z = summer_out_s + j(summer_out_c)
let summer_out_mv = 2000*mag(summer_out_z)/$&window
meas tran replica_out_mean avg v(xc3.rep) from=$&t1 to=$&t2
let replica_out_sin = (v(xc3.rep)-replica_out_mean)*sine
let replica_out_cos = (v(xc3.rep)-replica_out_mean)*cosine
meas tran replica_out_s integ replica_out_sin from=$&t1 to=$&t2
meas tran replica_out_c integ replica_out_cos from=$&t1 to=$&t2
let replica_out_z = replica_out_s + j(replica_out_c)
let replica_out_mv = 2000*mag(replica_out_z)/$&window
let summer_lag_deg = 180 + 180/pi*ph(summer_in3_z/summer_out_z)
let replica_lag_deg = 180 + 180/pi*ph(tone_in3_z/replica_out_z)

* limiter delays, input to the output that drives the tail pairs
meas tran sig_input_mean avg v(xc3.xdet.xsig.input) from=$&t1 to=$&t2
let sig_input_sin = (v(xc3.xdet.xsig.input)-sig_input_mean)*sine
let sig_input_cos = (v(xc3.xdet.xsig.input)-sig_input_mean)*cosine
meas tran sig_input_s integ sig_input_sin from=$&t1 to=$&t2
meas tran sig_input_c integ sig_input_cos from=$&t1 to=$&t2
let sig_input_z = sig_input_s + j(sig_input_c)
let sig_input_mv = 2000*mag(sig_input_z)/$&window
let sig_high = v(xc3.xdet.sig_hip)-v(xc3.xdet.sig_hin)
meas tran sig_output_mean avg sig_high from=$&t1 to=$&t2
let sig_output_sin = (sig_high-sig_output_mean)*sine
let sig_output_cos = (sig_high-sig_output_mean)*cosine
meas tran sig_output_s integ sig_output_sin from=$&t1 to=$&t2
meas tran sig_output_c integ sig_output_cos from=$&t1 to=$&t2
let sig_output_z = sig_output_s + j(sig_output_c)
let sig_output_mv = 2000*mag(sig_output_z)/$&window
let limiter_sig_ns = 1e9/(2*pi*$&ftone)*ph(sig_input_z/sig_output_z)
meas tran ref_input_mean avg v(xc3.xdet.xref.input) from=$&t1 to=$&t2
let ref_input_sin = (v(xc3.xdet.xref.input)-ref_input_mean)*sine
let ref_input_cos = (v(xc3.xdet.xref.input)-ref_input_mean)*cosine
meas tran ref_input_s integ ref_input_sin from=$&t1 to=$&t2
meas tran ref_input_c integ ref_input_cos from=$&t1 to=$&t2
let ref_input_z = ref_input_s + j(ref_input_c)
let ref_input_mv = 2000*mag(ref_input_z)/$&window
let ref_high = v(xc3.xdet.ref_hip)-v(xc3.xdet.ref_hin)
meas tran ref_output_mean avg ref_high from=$&t1 to=$&t2
let ref_output_sin = (ref_high-ref_output_mean)*sine
let ref_output_cos = (ref_high-ref_output_mean)*cosine
meas tran ref_output_s integ ref_output_sin from=$&t1 to=$&t2
meas tran ref_output_c integ ref_output_cos from=$&t1 to=$&t2
let ref_output_z = ref_output_s + j(ref_output_c)
let ref_output_mv = 2000*mag(ref_output_z)/$&window
let limiter_ref_ns = 1e9/(2*pi*$&ftone)*ph(ref_input_z/ref_output_z)
meas tran sig15_input_mean avg v(xc6.xdet.xsig.input) from=$&t1 to=$&t2
let sig15_input_sin = (v(xc6.xdet.xsig.input)-sig15_input_mean)*sine
let sig15_input_cos = (v(xc6.xdet.xsig.input)-sig15_input_mean)*cosine
meas tran sig15_input_s integ sig15_input_sin from=$&t1 to=$&t2
meas tran sig15_input_c integ sig15_input_cos from=$&t1 to=$&t2
let sig15_input_z = sig15_input_s + j(sig15_input_c)
let sig15_input_mv = 2000*mag(sig15_input_z)/$&window
let sig15_high = v(xc6.xdet.sig_hip)-v(xc6.xdet.sig_hin)
meas tran sig15_output_mean avg sig15_high from=$&t1 to=$&t2
let sig15_output_sin = (sig15_high-sig15_output_mean)*sine
let sig15_output_cos = (sig15_high-sig15_output_mean)*cosine
meas tran sig15_output_s integ sig15_output_sin from=$&t1 to=$&t2
meas tran sig15_output_c integ sig15_output_cos from=$&t1 to=$&t2
let sig15_output_z = sig15_output_s + j(sig15_output_c)
let sig15_output_mv = 2000*mag(sig15_output_z)/$&window
let limiter_sig15_ns = 1e9/(2*pi*$&ftone)*ph(sig15_input_z/sig15_output_z)
meas tran sig30_input_mean avg v(xc8.xdet.xsig.input) from=$&t1 to=$&t2
let sig30_input_sin = (v(xc8.xdet.xsig.input)-sig30_input_mean)*sine
let sig30_input_cos = (v(xc8.xdet.xsig.input)-sig30_input_mean)*cosine
meas tran sig30_input_s integ sig30_input_sin from=$&t1 to=$&t2
meas tran sig30_input_c integ sig30_input_cos from=$&t1 to=$&t2
let sig30_input_z = sig30_input_s + j(sig30_input_c)
let sig30_input_mv = 2000*mag(sig30_input_z)/$&window
let sig30_high = v(xc8.xdet.sig_hip)-v(xc8.xdet.sig_hin)
meas tran sig30_output_mean avg sig30_high from=$&t1 to=$&t2
let sig30_output_sin = (sig30_high-sig30_output_mean)*sine
let sig30_output_cos = (sig30_high-sig30_output_mean)*cosine
meas tran sig30_output_s integ sig30_output_sin from=$&t1 to=$&t2
meas tran sig30_output_c integ sig30_output_cos from=$&t1 to=$&t2
let sig30_output_z = sig30_output_s + j(sig30_output_c)
let sig30_output_mv = 2000*mag(sig30_output_z)/$&window
let limiter_sig30_ns = 1e9/(2*pi*$&ftone)*ph(sig30_input_z/sig30_output_z)
let limiter_skew_ns = limiter_sig_ns - limiter_ref_ns

* zero crossing at 22 mV, between the two copies that bracket it
let found = 0
if found eq 0
  if out1_mv*out2_mv le 0
    let crossing = lag1_deg - out1_mv*(lag2_deg-lag1_deg)/(out2_mv-out1_mv)
    let found = 1
  end
end
if found eq 0
  if out2_mv*out3_mv le 0
    let crossing = lag2_deg - out2_mv*(lag3_deg-lag2_deg)/(out3_mv-out2_mv)
    let found = 1
  end
end
if found eq 0
  if out3_mv*out4_mv le 0
    let crossing = lag3_deg - out3_mv*(lag4_deg-lag3_deg)/(out4_mv-out3_mv)
    let found = 1
  end
end
if found eq 0
  if out4_mv*out5_mv le 0
    let crossing = lag4_deg - out4_mv*(lag5_deg-lag4_deg)/(out5_mv-out4_mv)
    let found = 1
  end
end
let slope_mv_deg = (out4_mv-out2_mv)/(lag4_deg-lag2_deg)

* 15 and 30 mV, on the line through their two copies
let offset_15_deg = lag6_deg - out6_mv*(lag7_deg-lag6_deg)/(out7_mv-out6_mv) - 90
let offset_30_deg = lag8_deg - out8_mv*(lag9_deg-lag8_deg)/(out9_mv-out8_mv) - 90

* ripple, supply and saturation while switching
meas tran ripple_mv pp out3 from=$&t1 to=$&t2
let detector_current = 1e6*i(vmdet3)
let summer_current = 1e6*i(vmsum3)
meas tran detector_ua avg detector_current from=$&t1 to=$&t2
meas tran summers_ua avg summer_current from=$&t1 to=$&t2
let supply_ua = detector_ua + summers_ua
let stage_drop = v(xc3.xdet.xsig.tail2)-v(xc3.xdet.xsig.second_p)
meas tran stage_sd min stage_drop from=$&t1 to=$&t2
let sat_tran_stage_mv = 1000*(stage_sd - $vdss_stage_value)
let high_drop = v(xc3.xdet.xsig.tail4)-v(xc3.xdet.sig_hip)
meas tran high_sd min high_drop from=$&t1 to=$&t2
let sat_tran_high_mv = 1000*(high_sd - $vdss_high_value)
let pair_drop = v(xc3.xdet.tail_b)-v(xc3.xdet.upper_b1)
meas tran pair_sd min pair_drop from=$&t1 to=$&t2
let sat_tran_pair_mv = 1000*(pair_sd - $vdss_pair_value)

print lag1_deg out1_mv lag2_deg out2_mv lag3_deg out3_mv lag4_deg out4_mv lag5_deg out5_mv lag6_deg out6_mv lag7_deg out7_mv lag8_deg out8_mv lag9_deg out9_mv
print summer_in3_mv summer_in6_mv summer_in8_mv tone_in3_mv summer_out_mv replica_out_mv summer_lag_deg replica_lag_deg
print slope_mv_deg ripple_mv supply_ua detector_ua summers_ua sat_tran_stage_mv sat_tran_high_mv sat_tran_pair_mv
print limiter_sig_ns limiter_ref_ns limiter_sig15_ns limiter_sig30_ns limiter_skew_ns
print offset_15_deg offset_30_deg
if found eq 1
  let offset_deg = crossing - 90
  let offset_abs_deg = abs(offset_deg)
  print offset_deg offset_abs_deg
else
  echo no pair of copies brackets the zero crossing at 22 mV
end
.endc
.end
