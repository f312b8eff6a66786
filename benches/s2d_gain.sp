s2d gains and rest levels, driven by the csa with a 20 fC step
.option method=gear reltol=1e-4

* supplies and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
xbias vcm vbank vp vn vtune ib_csa ib_s2d vdd vdd vdd vdd 0 bias

* csa with hold released at 1 us
vhold hold_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vholdb holdb_source 0 pwl(0 0 1u 0 1.002u {vdd})
rhold hold_source hold 100
rholdb holdb_source holdb 100
vtest test_source 0 pwl(0 0.35 3u 0.35 3.005u 0.25)
rtest test_source test 50
xc_test test in cap_cmim w=11.5u l=11.5u
cdet in 0 5p
ileak in 0 1n
xcsa in csa_out hold holdb ib_csa vdd 0 csa

* converter with cr bank loads
xs2d csa_out outp outn vcm ib_s2d vdd 0 s2d
xload_p outp 0 cap_cmim w=18u l=18u  $ 0.5 pF
xload_n outn 0 cap_cmim w=18u l=18u

.control
save csa_out outp outn vcm
tran 0.5n 4u 0 20n
meas tran in_dc find v(csa_out) at=2.99u
meas tran outp_dc find v(outp) at=2.99u
meas tran outn_dc find v(outn) at=2.99u
meas tran vcm_dc find v(vcm) at=2.99u
meas tran in_step find v(csa_out) at=3.2u
meas tran outp_step find v(outp) at=3.2u
meas tran outn_step find v(outn) at=3.2u
let gain_p = (outp_step - outp_dc)/(in_step - in_dc)
let gain_n = (outn_step - outn_dc)/(in_step - in_dc)
print gain_p gain_n
.endc
.end
