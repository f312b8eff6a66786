csa loop gain, rise time and rest level with a 5 pF detector
.option method=gear reltol=1e-4

* supplies and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
xbias_t vcm_t vbank_t vp_t vn_t vtune_t ib_t vdd vdd vdd vdd vdd 0 bias
xbias_a vcm_a vbank_a vp_a vn_a vtune_a ib_a vdd vdd vdd vdd vdd 0 bias
xbias_b vcm_b vbank_b vp_b vn_b vtune_b ib_b vdd vdd vdd vdd vdd 0 bias

* reset released at 1 us
vhold hold_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vholdb holdb_source 0 pwl(0 0 1u 0 1.002u {vdd})
rhold hold_source hold 100
rholdb holdb_source holdb 100
vhold_off hold_off_source 0 0
vholdb_off holdb_off_source 0 {vdd}
rhold_off hold_off_source hold_off 100
rholdb_off holdb_off_source holdb_off 100

* transient copy: 20 fC at 8 us, 2 fC at 14 us and 50 fC at 32 us, through a 200 fF test capacitor.
* the pulses start after the release transient and on drained baselines
vtest test_source 0 pwl(0 0.37 8u 0.37 8.005u 0.27 14u 0.27 14.005u 0.26 32u 0.26 32.005u 0.01)
rtest test_source test 50
xc_test test in_t cap_cmim w=11.5u l=11.5u
cdet_t in_t 0 5p
ileak_t in_t 0 1n
xcsa_t in_t out_t hold holdb ib_t vdd 0 csa
xload_t out_t 0 cap_cmim w=6u l=6u

* loop gain: the same loop driven by a zero-dc current at in (copy a) and at out (copy b),
* so the dc point is untouched and T = -(out_a/in_a)*(in_b/out_b)
cdet_a in_a 0 5p
ileak_a in_a 0 1n
iinject_a 0 in_a dc 0 ac 1
xcsa_a in_a out_a hold_off holdb_off ib_a vdd 0 csa
xload_a out_a 0 cap_cmim w=6u l=6u
cdet_b in_b 0 5p
ileak_b in_b 0 1n
iinject_b 0 out_b dc 0 ac 1
xcsa_b in_b out_b hold_off holdb_off ib_b vdd 0 csa
xload_b out_b 0 cap_cmim w=6u l=6u

* start-up copy: supply ramped over 10 us, hold released at 20 us, judged against copy t
vramp ramp_source 0 pwl(0 0 10u {vdd})
rramp ramp_source vdd_s 1
xbias_s vcm_s vbank_s vp_s vn_s vtune_s ib_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 bias
vhold_s hold_s_source 0 pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0)
vholdb_s holdb_s_source 0 pwl(0 0 20u 0 20.002u {vdd})
rhold_s hold_s_source hold_s 100
rholdb_s holdb_s_source holdb_s 100
cdet_s in_s 0 5p
ileak_s in_s 0 1n
xcsa_s in_s out_s hold_s holdb_s ib_s vdd_s 0 csa
xload_s out_s 0 cap_cmim w=6u l=6u

.control
save in_a out_a in_b out_b out_t in_t out_s vdd vdd_s xcsa_t.sink_gate xcsa_s.sink_gate xcsa_t.load_gate xcsa_s.load_gate xcsa_t.cascode_gate xcsa_s.cascode_gate xcsa_t.nbias xcsa_s.nbias xcsa_s.sink_bias xcsa_s.load_bias xcsa_s.cascode_bias
ac dec 40 10 10g
let loop = -(out_a/in_a)*(in_b/out_b)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let pm_deg = 180 + crossover_phase
meas ac loop_dc_db find loop_db at=1e3
print pm_deg crossover_hz loop_dc_db

tran 0.2n 42.1u 0 20n
meas tran out_dc find v(out_t) at=7.99u
meas tran in_dc find v(in_t) at=7.99u

* charge gain 50 ns after the edge, once the loop has settled, and droop 200 ns later, each
* against its baseline extrapolated from 0.5 us before the edge, since the previous pulse is
* still draining
meas tran early_2 find v(out_t) at=13.5u
meas tran late_2 find v(out_t) at=13.99u
meas tran top_2 max v(out_t) from=14u to=14.2u
meas tran settled_2 find v(out_t) at=14.05u
meas tran held_2 find v(out_t) at=14.25u
meas tran early_20 find v(out_t) at=7.5u
meas tran late_20 find v(out_t) at=7.99u
meas tran top_20 max v(out_t) from=8u to=8.2u
meas tran settled_20 find v(out_t) at=8.05u
meas tran held_20 find v(out_t) at=8.25u
meas tran early_50 find v(out_t) at=31.5u
meas tran late_50 find v(out_t) at=31.99u
meas tran top_50 max v(out_t) from=32u to=32.2u
meas tran settled_50 find v(out_t) at=32.05u
meas tran held_50 find v(out_t) at=32.25u
let slope_2 = (late_2 - early_2)/490
let slope_20 = (late_20 - early_20)/490
let slope_50 = (late_50 - early_50)/490
let step_2 = settled_2 - late_2 - 60*slope_2
let step_20 = settled_20 - late_20 - 60*slope_20
let step_50 = settled_50 - late_50 - 60*slope_50
let gain_2_mv_fc = step_2/2e-3
let gain_20_mv_fc = step_20/20e-3
let gain_50_mv_fc = step_50/50e-3
let compression_20_pct = 100*(1 - gain_20_mv_fc/gain_2_mv_fc)
let compression_50_pct = 100*(1 - gain_50_mv_fc/gain_2_mv_fc)
let droop_20_pct = 100*(settled_20 - held_20 + 200*slope_20)/step_20
let droop_50_pct = 100*(settled_50 - held_50 + 200*slope_50)/step_50
print gain_2_mv_fc gain_20_mv_fc gain_50_mv_fc compression_20_pct compression_50_pct droop_20_pct droop_50_pct

* rise against the peak, which holds any overshoot
let peak_20 = top_20 - late_20 - 30*slope_20
let base_20 = top_20 - peak_20
let level_10 = base_20 + 0.1*peak_20
let level_90 = base_20 + 0.9*peak_20
meas tran t10 when v(out_t)=$&level_10 rise=1 from=8u
meas tran t90 when v(out_t)=$&level_90 rise=1 from=8u
let rise_ns = (t90 - t10)*1e9
let step_mv = peak_20*1e3
meas tran left_50 find v(out_t) at=42.005u
let drain_pct = 100*(left_50 - late_50)/step_50
print out_dc in_dc rise_ns step_mv drain_pct

* start-up: gate error as a share of its drive, at reset release and after it.
* the unfiltered nbias line shows how much of the error the filters inherit
let line_error = 100*abs(v(xcsa_s.nbias) - v(xcsa_t.nbias))/v(xcsa_t.nbias)
meas tran line_release_pct find line_error at=20u
let sink_error = 100*abs(v(xcsa_s.sink_gate) - v(xcsa_t.sink_gate))/v(xcsa_t.sink_gate)
let load_error = 100*abs((v(vdd_s) - v(xcsa_s.load_gate)) - (v(vdd) - v(xcsa_t.load_gate)))/(v(vdd) - v(xcsa_t.load_gate))
let cascode_error = 100*abs(v(xcsa_s.cascode_gate) - v(xcsa_t.cascode_gate))/v(xcsa_t.cascode_gate)
meas tran sink_release_pct find sink_error at=20u
meas tran load_release_pct find load_error at=20u
meas tran cascode_release_pct find cascode_error at=20u
meas tran sink_after_pct max sink_error from=20u to=30u
meas tran load_after_pct max load_error from=20u to=30u
meas tran cascode_after_pct max cascode_error from=20u to=30u
let errors = vector(3)
let errors[0] = sink_after_pct
let errors[1] = load_after_pct
let errors[2] = cascode_after_pct
let settle_pct = maximum(errors)
meas tran start_out find v(out_s) at=30u
meas tran rest_out find v(out_t) at=30u
let start_out_mv = 1000*(start_out - rest_out)
let tracking = vector(3)
meas tran gate_before find v(xcsa_s.sink_gate) at=19.99u
meas tran diode_before find v(xcsa_s.sink_bias) at=19.99u
let tracking[0] = 100*abs(gate_before - diode_before)/diode_before
meas tran gate_before find v(xcsa_s.load_gate) at=19.99u
meas tran diode_before find v(xcsa_s.load_bias) at=19.99u
meas tran supply_before find v(vdd_s) at=19.99u
let tracking[1] = 100*abs(gate_before - diode_before)/(supply_before - diode_before)
meas tran gate_before find v(xcsa_s.cascode_gate) at=19.99u
meas tran diode_before find v(xcsa_s.cascode_bias) at=19.99u
let tracking[2] = 100*abs(gate_before - diode_before)/diode_before
let track_pct = maximum(tracking)
print line_release_pct track_pct settle_pct start_out_mv
.endc
.end
