Vilcor tone residue at the output in operation, calibrated code at tt, one mismatch sample a run
* The channel starts as in the product: supplies ramp, the csa is held in reset, hold falls,
* and the differential tone at the buffer outputs is taken over whole tone periods.
* A DC operating point is not used: under mismatch Newton does not converge, and ngspice's
* transient fallback starts every node at 0 V with hold low, which leaves the csa's input and
* its filtered bias gates (30 to 60 us time constants) far from their rest.
.include $ROOT/top/analog.spice
.include $ROOT/top/tone.spice
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 itl4=50 rshunt=1e12

.param mcode=14  $ the calibrated code at tt
.param bit4='floor(mcode/16)' bit3='floor(mcode/8)-2*floor(mcode/16)' bit2='floor(mcode/4)-2*floor(mcode/8)'
.param bit1='floor(mcode/2)-2*floor(mcode/4)' bit0='mcode-2*floor(mcode/2)'
.param tramp=2u trel=8u periods=16
.param twin='ceil(16u*ftone)/ftone'  $ window starts on a whole period, 8 us after release
.param tend='twin+periods/ftone'

vsup supply 0 pwl(0 0 {tramp} {vdd})
rsup supply vdd 0.5
vsupd supplyd 0 pwl(0 0 {tramp} {vddd})
rsupd supplyd vddd 0.5

cdet in 0 5p
ileak in 0 1n

* 50 mV tone from the start, through 1 kohm
vtone tonesource 0 sin(0 0.05 {ftone})
rtone tonesource tone 1k

vcode4 code4source 0 pwl(0 0 {tramp} {bit4*vddd})
rcode4 code4source code4 50
vcode3 code3source 0 pwl(0 0 {tramp} {bit3*vddd})
rcode3 code3source code3 50
vcode2 code2source 0 pwl(0 0 {tramp} {bit2*vddd})
rcode2 code2source code2 50
vcode1 code1source 0 pwl(0 0 {tramp} {bit1*vddd})
rcode1 code1source code1 50
vcode0 code0source 0 pwl(0 0 {tramp} {bit0*vddd})
rcode0 code0source code0 50
vhalf halfsource 0 pwl(0 0 {tramp} {vddd})
rhalf halfsource half 50
* hold high through the ramp, released with a 2 ns edge
vhold holdsource 0 pwl(0 0 {tramp} {vddd} {trel} {vddd} 'trel+2n' 0)
rhold holdsource hold 50
rstrobe strobe 0 50

xdut in tone outp outn code4 code3 code2 code1 code0 half strobe hold decision vdd vddd 0 analog

coutp outp 0 1p
coutn outn 0 1p
cdecision decision 0 10f

.tran 2n {tend} 0 4n
* in-phase and quadrature parts of the differential output over whole periods
.meas tran out_s integ par('(v(outp)-v(outn))*sin(6.283185307*ftone*time)') from={twin} to={tend}
.meas tran out_c integ par('(v(outp)-v(outn))*cos(6.283185307*ftone*time)') from={twin} to={tend}
.meas tran shp_s integ par('(v(xdut.shp)-v(xdut.shn))*sin(6.283185307*ftone*time)') from={twin} to={tend}
.meas tran shp_c integ par('(v(xdut.shp)-v(xdut.shn))*cos(6.283185307*ftone*time)') from={twin} to={tend}
.meas tran window param='tend-twin'
.meas tran csa_rest find v(xdut.csa_out) at='tend-2n'
.meas tran input_rest find v(in) at='tend-2n'
.meas tran residue_mv param='2000*sqrt(out_s*out_s + out_c*out_c)/window'

* operating point under mismatch: each shaper node's offset from vcm and the limiters' inputs
.meas tran vcm_level avg v(xdut.vcm) from={twin} to={tend}
.meas tran s2dp_level avg v(xdut.s2dp) from={twin} to={tend}
.meas tran s2dn_level avg v(xdut.s2dn) from={twin} to={tend}
.meas tran crp_level avg v(xdut.crp) from={twin} to={tend}
.meas tran crn_level avg v(xdut.crn) from={twin} to={tend}
.meas tran biq1pa_level avg v(xdut.xbiq1p.a) from={twin} to={tend}
.meas tran biq1na_level avg v(xdut.xbiq1n.a) from={twin} to={tend}
.meas tran biq1p_level avg v(xdut.biq1p) from={twin} to={tend}
.meas tran biq1n_level avg v(xdut.biq1n) from={twin} to={tend}
.meas tran shp_level avg v(xdut.shp) from={twin} to={tend}
.meas tran shn_level avg v(xdut.shn) from={twin} to={tend}
.meas tran sum_level avg v(xdut.sum) from={twin} to={tend}
.meas tran sumref_level avg v(xdut.sumref) from={twin} to={tend}
.meas tran limiter_sig_level avg par('v(xdut.xdetector.xsig.input)-v(xdut.xdetector.xsig.lift)') from={twin} to={tend}
.meas tran limiter_ref_level avg par('v(xdut.xdetector.xref.input)-v(xdut.xdetector.xref.lift)') from={twin} to={tend}
.meas tran s2d_offset_mv param='1000*max(abs(s2dp_level-vcm_level), abs(s2dn_level-vcm_level))'
.meas tran cr_offset_mv param='1000*max(abs(crp_level-vcm_level), abs(crn_level-vcm_level))'
.meas tran biq1_offset_mv param='1000*max(max(abs(biq1pa_level-vcm_level), abs(biq1na_level-vcm_level)), max(abs(biq1p_level-vcm_level), abs(biq1n_level-vcm_level)))'
.meas tran biq2_offset_mv param='1000*max(abs(shp_level-vcm_level), abs(shn_level-vcm_level))'
.meas tran summer_offset_mv param='1000*max(abs(sum_level-vcm_level), abs(sumref_level-vcm_level))'
.meas tran limiter_offset_mv param='1000*max(abs(limiter_sig_level), abs(limiter_ref_level))'
.meas tran shaper_diff_mv param='2000*sqrt(shp_s*shp_s + shp_c*shp_c)/window'

.end
