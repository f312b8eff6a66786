Level shifter: delays from 1.2 V logic to 3.3 V and static current
.option method=gear reltol=1e-4

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic 0 {vddd}
rlogic logic vddd 1

* logic input with 2 ns edges through 50 ohm
vin source 0 pulse(0 {vddd} 100n 2n 2n 400n 1u)
rin source in 50

xdut in out outb vddd vdd 0 level_up

* bank switch gates and routing
xload out 0 cap_cmim w=26u l=26u
xloadb outb 0 cap_cmim w=26u l=26u

.save v(in) v(out) v(outb) i(vsupply) i(vlogic)
.tran 0.5n 1.2u

.meas tran in_rise when v(in)={vddd/2} rise=1
.meas tran in_fall when v(in)={vddd/2} fall=1
.meas tran out_rise when v(out)={vdd/2} rise=1
.meas tran out_fall when v(out)={vdd/2} fall=1
.meas tran outb_fall when v(outb)={vdd/2} fall=1
.meas tran outb_rise when v(outb)={vdd/2} rise=1
.meas tran rise_delay_ns param='(out_rise-in_rise)*1e9'
.meas tran fall_delay_ns param='(out_fall-in_fall)*1e9'
.meas tran complement_skew_ns param='(outb_fall-out_rise)*1e9'
.meas tran high_pa avg par('-1e12*(i(vsupply)+i(vlogic))') from=400n to=490n
.meas tran low_pa avg par('-1e12*(i(vsupply)+i(vlogic))') from=900n to=990n
.meas tran static_pa param='max(abs(high_pa),abs(low_pa))'
.end
