Bias start-up: supply ramps of 1 us and 1 ms, the csa line current within 5 % of its final value
.option method=gear reltol=1e-4

* fast and slow ramps, each on its own bias cell, each ib line into a block's diode
vfast fast_source 0 pwl(0 0 1u {vdd})
rfast fast_source vdd_fast 1
vslow slow_source 0 pwl(0 0 1m {vdd})
rslow slow_source vdd_slow 1

xbias_fast vcm_f vbank_f vp_f vn_f vtune_f ibf1 ibf2 ibf3 ibf4 ibf5 vdd_fast 0 bias
vmeter_f vdd_fast meter_f 0
xdf1 ibf1 ibf1 meter_f vdd_fast sg13_hv_pmos w=8u l=2u ng=2
xdf2 ibf2 ibf2 vdd_fast vdd_fast sg13_hv_pmos w=8u l=2u ng=2
xdf3 ibf3 ibf3 vdd_fast vdd_fast sg13_hv_pmos w=8u l=2u ng=2
xdf4 ibf4 ibf4 vdd_fast vdd_fast sg13_hv_pmos w=8u l=2u ng=2
xdf5 ibf5 ibf5 vdd_fast vdd_fast sg13_hv_pmos w=8u l=2u ng=2
xloadf outf vcm_f vcm_f vp_f vn_f vtune_f vdd_fast 0 gm w1=1u w2=1u
xcf outf 0 cap_cmim w=20u l=20u

* a third cell on a steady supply gives the operating point that the ramps must reach
vsteady steady_source 0 {vdd}
rsteady steady_source vdd_steady 1
xbias_steady vcm_r vbank_r vp_r vn_r vtune_r ibr1 ibr2 ibr3 ibr4 ibr5 vdd_steady 0 bias
vmeter_r vdd_steady meter_r 0
xdr1 ibr1 ibr1 meter_r vdd_steady sg13_hv_pmos w=8u l=2u ng=2
xdr2 ibr2 ibr2 vdd_steady vdd_steady sg13_hv_pmos w=8u l=2u ng=2
xdr3 ibr3 ibr3 vdd_steady vdd_steady sg13_hv_pmos w=8u l=2u ng=2
xdr4 ibr4 ibr4 vdd_steady vdd_steady sg13_hv_pmos w=8u l=2u ng=2
xdr5 ibr5 ibr5 vdd_steady vdd_steady sg13_hv_pmos w=8u l=2u ng=2
xloadr outr vcm_r vcm_r vp_r vn_r vtune_r vdd_steady 0 gm w1=1u w2=1u
xcr outr 0 cap_cmim w=20u l=20u

xbias_slow vcm_s vbank_s vp_s vn_s vtune_s ibs1 ibs2 ibs3 ibs4 ibs5 vdd_slow 0 bias
vmeter_s vdd_slow meter_s 0
xds1 ibs1 ibs1 meter_s vdd_slow sg13_hv_pmos w=8u l=2u ng=2
xds2 ibs2 ibs2 vdd_slow vdd_slow sg13_hv_pmos w=8u l=2u ng=2
xds3 ibs3 ibs3 vdd_slow vdd_slow sg13_hv_pmos w=8u l=2u ng=2
xds4 ibs4 ibs4 vdd_slow vdd_slow sg13_hv_pmos w=8u l=2u ng=2
xds5 ibs5 ibs5 vdd_slow vdd_slow sg13_hv_pmos w=8u l=2u ng=2
xloads outs vcm_s vcm_s vp_s vn_s vtune_s vdd_slow 0 gm w1=1u w2=1u
xcs outs 0 cap_cmim w=20u l=20u

.control
save vdd_fast vdd_slow vmeter_f#branch vmeter_s#branch vmeter_r#branch vtune_f vtune_s
tran 20n 1.1m 0 500n
* the csa line mirrors the reference through the sink, so its settling includes the reference's;
* the final value is the steady cell's, so that a ramp which never starts never settles
let line_f = i(vmeter_f)
let line_s = i(vmeter_s)
let line_r = i(vmeter_r)
meas tran final find line_r at=1.09m
meas tran reached_f find line_f at=1.09m
meas tran reached_s find line_s at=1.09m
meas tran tune_final_f find v(vtune_f) at=1.09m
meas tran tune_final_s find v(vtune_s) at=1.09m
meas tran supply_final find v(vdd_slow) at=1.09m
let level = 0.9*supply_final
meas tran t90_f when v(vdd_fast)=$&level rise=1
meas tran t90_s when v(vdd_slow)=$&level rise=1
let error_f = abs(line_f/final - 1)
let error_s = abs(line_s/final - 1)
meas tran settle_f when error_f=0.05 fall=last
meas tran settle_s when error_s=0.05 fall=last
* a line already within 5 % when the supply reaches 90 % has taken no time
let t_fast_us = (settle_f - t90_f)*1e6
if t_fast_us < 0
  let t_fast_us = 0
end
let t_slow_us = (settle_s - t90_s)*1e6
if t_slow_us < 0
  let t_slow_us = 0
end
let t_start_us = t_fast_us
if t_slow_us > t_fast_us
  let t_start_us = t_slow_us
end
* a ramp that ends away from the operating point has not started
if abs(reached_f/final - 1) > 0.05 or abs(reached_s/final - 1) > 0.05
  let t_start_us = 1e6
end
let line_ua = 1e6*final
print t_fast_us t_slow_us t_start_us line_ua tune_final_f tune_final_s
.endc
.end
