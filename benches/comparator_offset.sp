Comparator offset: a slow differential ramp up and down through the detector's filter, strobed every microsecond
.option method=gear reltol=1e-4
.param span=4m ramp=80u

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vlogic logic 0 {vddd}
rlogic logic vddd 0.5

* the bias cell's ib_cmp line
xbias vcm vbank vp vn vtune vdd vdd vdd vdd ib vdd 0 bias

* inputs at the detector's common mode through its 400k filter resistors
* The ramp crosses 0.1 mV per strobe. Holds at either end give the kickback its steady state.
vcommon common 0 0.32
vdiff plus common pwl(0 {-span} 10u {-span} {10u+ramp} {span} {20u+ramp} {span} {20u+2*ramp} {-span})
rplus plus inp 400k
rminus common inn 400k
xcp inp inn cap_cmim w=26u l=26u
xcpg inp 0 cap_cmim w=7u l=7u
xcng inn 0 cap_cmim w=7u l=7u

* strobe at 1 MHz from a level shifter, half the period high
vstrobe strobe_source 0 pulse(0 {vddd} 1u 2n 2n 498n 1u)
rstrobe strobe_source strobe_logic 50
xup strobe_logic strobe strobe_n vddd vdd 0 level_up
xstrobe_load strobe_n 0 cap_cmim w=7u l=7u

xdut inp inn strobe out ib vdd vddd 0 comparator
xload out 0 cap_cmim w=5u l=5u  $ logic input and wire, about 40 fF

.save v(out) v(inp) v(inn) v(plus)
* Keep the step limit at 1 ns. With 5 ns and the supplies through 0.5 ohm, ngspice stopped with a
* time step too small at vdd in 1 or 2 of 20 samples. Each stop came while the latch regenerated,
* about 27 ns after a strobe and right after a 2.5 ns step.
.tran 1n {21u+2*ramp} 0 1n

* input at the first strobe that flips the decision, in each direction
* The filter's lag and the ramp's step enter the two with opposite signs, so their mean is the offset.
.meas tran in_up find v(plus) when v(out)={vddd/2} rise=1 td=10u
.meas tran in_down find v(plus) when v(out)={vddd/2} fall=1 td={20u+ramp}
.meas tran offset_mv param='1000*(in_up+in_down-0.64)/2'
.meas tran offset_abs_mv param='abs(offset_mv)'
.meas tran lag_mv param='1000*(in_up-in_down)/2'

* kickback left on the filter just before a strobe, low and high decisions
.meas tran kick_low find par('v(inp)-v(inn)-v(plus)+0.32') at=9.99u
.meas tran kick_high find par('v(inp)-v(inn)-v(plus)+0.32') at={19.99u+ramp}
.meas tran kick_mv param='1000*max(abs(kick_low),abs(kick_high))'
.meas tran kick_peak_mv max par('1000*abs(v(inp)-v(inn)-v(plus)+0.32)') from=9u to=9.99u
.end
