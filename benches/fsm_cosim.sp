Calibration logic in d_cosim: one search with decisions from a source
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/top/cal_fsm_cosim.spice
.option method=gear reltol=1e-4
.param release=5.2u stop=52u

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic 0 {vddd}
rlogic logic vddd 1

* clock and reset through 50 ohm, 2 ns edges
vclk clksource 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clksource clk 50
vreset resetsource 0 pwl(0 0 {release} 0 {release+2n} {vddd})
rreset resetsource rst_n 50
rrequest cal_req 0 50
rmanual manual 0 50
rcode4 code_in4 0 50
rcode3 code_in3 0 50
rcode2 code_in2 0 50
rcode1 code_in1 0 50
rcode0 code_in0 0 50

* decisions 1 0 1 1 0, changed halfway between the reading edges, give code 22, which a
* reversed bit order would read as 13
vdecision decisionsource 0 pwl(0 {vddd} 19.5u {vddd} 19.502u 0 27.5u 0 27.502u {vddd}
+ 43.5u {vddd} 43.502u 0)
rdecision decisionsource decision 50

xfsm clk rst_n cal_req manual code_in4 code_in3 code_in2 code_in1 code_in0 decision
+ code4 code3 code2 code1 code0 half strobe hold done err vddd 0 cal_fsm_cosim

* level shifters as loads
xup4 code4 bank4 bank4_n vddd vdd 0 level_up
xup3 code3 bank3 bank3_n vddd vdd 0 level_up
xup2 code2 bank2 bank2_n vddd vdd 0 level_up
xup1 code1 bank1 bank1_n vddd vdd 0 level_up
xup0 code0 bank0 bank0_n vddd vdd 0 level_up
xuph half bankh bankh_n vddd vdd 0 level_up
xups strobe strobe_hv strobe_hv_n vddd vdd 0 level_up
xupr hold hold_hv hold_hv_n vddd vdd 0 level_up
xdone done 0 cap_cmim w=5u l=5u
xerr err 0 cap_cmim w=5u l=5u

.save v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(done) v(err) v(hold) v(strobe_hv) v(bank4)
.tran 10n {stop}

.meas tran done_rise when v(done)={vddd/2} rise=1
.meas tran done_us param='(done_rise-release)*1e6'
.meas tran bit4 find v(code4) at={stop-1u}
.meas tran bit3 find v(code3) at={stop-1u}
.meas tran bit2 find v(code2) at={stop-1u}
.meas tran bit1 find v(code1) at={stop-1u}
.meas tran bit0 find v(code0) at={stop-1u}
.meas tran half_v find v(half) at={stop-1u}
.meas tran err_v find v(err) at={stop-1u}
.meas tran code param='16*(bit4>vddd/2)+8*(bit3>vddd/2)+4*(bit2>vddd/2)+2*(bit1>vddd/2)+(bit0>vddd/2)'
.meas tran strobes_hv_high when v(strobe_hv)={vdd/2} rise=5
.meas tran bank4_high find v(bank4) at={stop-1u}
.end
