Bias cell lines against the supply: csa line current, vcm, vtune, vbank and the cell's own current
.option method=gear reltol=1e-4

* the cell on its own supply, every 10 uA line into a block's diode on a second one
vsupply supply 0 {vdd}
rsupply supply vdd 1
vload load 0 {vdd}
xbias vcm vbank vp vn vtune ib_csa ib_s2d ib_buf ib_det ib_cmp vdd 0 bias

* the csa line through a meter
vmeter load meter 0
xdcsa ib_csa ib_csa meter load sg13_hv_pmos w=8u l=2u ng=2
xds2d ib_s2d ib_s2d load load sg13_hv_pmos w=8u l=2u ng=2
xdbuf ib_buf ib_buf load load sg13_hv_pmos w=8u l=2u ng=2
xddet ib_det ib_det load load sg13_hv_pmos w=8u l=2u ng=2
xdcmp ib_cmp ib_cmp load load sg13_hv_pmos w=8u l=2u ng=2

.control
save vcm vtune vbank vp vn vmeter#branch vsupply#branch
op
let ib_ua = 1e6*i(vmeter)
let cell_ua = -1e6*i(vsupply)
let vcm_v = v(vcm)
let vtune_v = v(vtune)
let vbank_v = v(vbank)
print ib_ua cell_ua vcm_v vtune_v vbank_v

* both ends of the supply range
alter vsupply dc=3.0
alter vload dc=3.0
op
let ib_low_ua = 1e6*i(vmeter)
let vcm_low_v = v(vcm)
alter vsupply dc=3.6
alter vload dc=3.6
op
let ib_high_ua = 1e6*i(vmeter)
let vcm_high_v = v(vcm)
let ib_low_ua = op2.ib_low_ua
let vcm_low_v = op2.vcm_low_v
let ib_supply_pct = 100*(ib_high_ua - ib_low_ua)/op1.ib_ua
print ib_low_ua ib_high_ua ib_supply_pct vcm_low_v vcm_high_v
.endc
.end
