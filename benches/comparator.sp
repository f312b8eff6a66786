Comparator: decisions at +1 mV and -1 mV, and the delay from strobe to out
.option method=gear reltol=1e-4
.param period=1u

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vlogic logic 0 {vddd}
rlogic logic vddd 0.5

* the bias cell's ib_cmp line
xbias vcm vbank vp vn vtune vdd vdd vdd vdd ib vdd 0 bias

* inputs at the detector's common mode (2 uA into 160k) through its 400k filter resistors
vcommon common 0 0.32
vdiff plus common pwl(0 1m 4.6u 1m 4.7u -1m)
rplus plus inp 400k
rminus common inn 400k
xcp inp inn cap_cmim w=26u l=26u
xcpg inp 0 cap_cmim w=7u l=7u
xcng inn 0 cap_cmim w=7u l=7u

* strobe from a level shifter, 1 us high every 3 us
* The first strobe only clears the latch state left by the operating point, and the input
* then has 2.3 us, nearly three filter time constants, to settle before the -1 mV strobe.
vstrobe strobe_source 0 pulse(0 {vddd} 1u 2n 2n {period} {3*period})
rstrobe strobe_source strobe_logic 50
xup strobe_logic strobe strobe_n vddd vdd 0 level_up
xstrobe_load strobe_n 0 cap_cmim w=7u l=7u

xdut inp inn strobe out ib vdd vddd 0 comparator
xload out 0 cap_cmim w=5u l=5u  $ logic input and wire, about 40 fF

.save v(out) v(strobe) v(strobe_logic) i(vsupply)
.tran 1n 8u

.meas tran decision_plus_1mv find v(out) at=5.5u
.meas tran decision_minus_1mv find v(out) at=7.5u
.meas tran strobe_rise when v(strobe)={vdd/2} rise=3
.meas tran out_fall when v(out)={vddd/2} td=6.9u fall=1
.meas tran delay_ns param='(out_fall-strobe_rise)*1e9'
.meas tran idle_ua avg par('-1e6*i(vsupply)') from=5.5u to=6.9u
.end
