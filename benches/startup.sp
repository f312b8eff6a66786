Vilcor start-up: bias lines of the analog top after supply ramps of 1 ms and 1 us
.include $ROOT/top/analog.spice
* The filtered bias nodes and the off bank plates are held only by leakage when cold, which
* costs many Newton iterations a step. 1 Tohm from every node to ground holds them.
.option method=gear reltol=5e-4 abstol=1e-10 vntol=1e-6 itl4=50 rshunt=1e12

* analog supply from 0 over tramp
* The logic supply is already up, as it must be for hold to be held high through the ramp. Ramped
* with vdd, it stopped the slow run near 1.8 V at ss_cold, where the level shifters flip slowly.
.param tramp=1m
vsup supply 0 pwl(0 0 {tramp} {vdd})
rsup supply vdd 0.5
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 0.5

* detector, no charge and no tone
* No leakage: over the slow ramp its 1 nA would draw the unclamped input below ground before
* the reset switch conducts.
cdet in 0 5p
ctest test in 100f
rtest test 0 50
rtone tone 0 1k

* hold high and code 16, as at the start of a search
rhold vddd hold 50
rcode4 vddd code4 50
rcode3 code3 0 50
rcode2 code2 0 50
rcode1 code1 0 50
rcode0 code0 0 50
rhalf half 0 50
rstrobe strobe 0 50

xdut in tone outp outn code4 code3 code2 code1 code0 half strobe hold decision vdd vddd 0 analog

* loads
coutp outp 0 1p
coutn outn 0 1p
cdecision decision 0 10f

* shared lines
.save v(vdd) v(xdut.vcm) v(xdut.vtune) v(xdut.vbank) v(xdut.vp) v(xdut.vn) v(xdut.xcrp.xload.x)

* the five sinks of the bias cell
.save @n.xdut.xbias.xncsa_cascode.nsg13_hv_nmos[ids] @n.xdut.xbias.xns2d_cascode.nsg13_hv_nmos[ids]
.save @n.xdut.xbias.xnbuf_cascode.nsg13_hv_nmos[ids] @n.xdut.xbias.xndet_cascode.nsg13_hv_nmos[ids]
.save @n.xdut.xbias.xncmp_cascode.nsg13_hv_nmos[ids]

* the blocks' currents that those lines and vp, vn set
.save @n.xdut.xcsa.xm_sink.nsg13_hv_nmos[ids] @n.xdut.xs2d.xm_tail_in.nsg13_hv_pmos[ids]
.save @n.xdut.xbuffer.xm_tail_p.nsg13_hv_nmos[ids] @n.xdut.xdetector.xtaila.nsg13_hv_pmos[ids]
.save @n.xdut.xcomparator.xm23.nsg13_hv_pmos[ids]
.save @n.xdut.xcrp.xload.xm6.nsg13_hv_pmos[ids] @n.xdut.xcrp.xload.xm5.nsg13_hv_nmos[ids]

.control
* slow ramp, then fast ramp
* The step limit only bounds the resolution of the settling times, since nothing moves for most
* of the slow ramp.
* ngspice stops on a time step too small on the slow ramp with gear (near 1.8 V at ss_cold and
* 1.33 V at ff_cold), and while the reference starts after the fast one with second order gear.
* The trapezoidal rule carries the slow run through, and backward Euler the fast one.
option method=trap trtol=20 chgtol=1e-12
tran 0.5u 1.06m 0 0.5u
set slow = $curplot
alterparam tramp=1u
reset
option method=gear maxord=1 trtol=7 chgtol=1e-14
tran 50n 60u 0 50n
set fast = $curplot

* lines under test
foreach run $slow $fast
  setplot $run
  let x_vcm = v(xdut.vcm)
  let x_vtune = v(xdut.vtune)
  let x_vbank = v(xdut.vbank)
  let x_vp = v(vdd) - v(xdut.vp)
  let x_vn = v(xdut.vn)
  let x_line_csa = @n.xdut.xbias.xncsa_cascode.nsg13_hv_nmos[ids]
  let x_line_s2d = @n.xdut.xbias.xns2d_cascode.nsg13_hv_nmos[ids]
  let x_line_buf = @n.xdut.xbias.xnbuf_cascode.nsg13_hv_nmos[ids]
  let x_line_det = @n.xdut.xbias.xndet_cascode.nsg13_hv_nmos[ids]
  let x_line_cmp = @n.xdut.xbias.xncmp_cascode.nsg13_hv_nmos[ids]
  let x_csa_sink = @n.xdut.xcsa.xm_sink.nsg13_hv_nmos[ids]
  let x_s2d_tail = @n.xdut.xs2d.xm_tail_in.nsg13_hv_pmos[ids]
  let x_buf_tail = @n.xdut.xbuffer.xm_tail_p.nsg13_hv_nmos[ids]
  let x_det_tail = @n.xdut.xdetector.xtaila.nsg13_hv_pmos[ids]
  let x_cmp_preamp = @n.xdut.xcomparator.xm23.nsg13_hv_pmos[ids]
  let x_gm_source = @n.xdut.xcrp.xload.xm6.nsg13_hv_pmos[ids]
  let x_gm_drive = @n.xdut.xcrp.xload.xm5.nsg13_hv_nmos[ids]
end
set voltages = ( vcm vtune vbank vp vn )
set currents = ( line_csa line_s2d line_buf line_det line_cmp csa_sink s2d_tail buf_tail det_tail cmp_preamp gm_source gm_drive )

* settled values, from the end of the slow run
setplot $slow
let last = length(time) - 1
foreach line $voltages $currents
  let end_{$line} = x_{$line}[last]
  let scale_{$line} = 1
end
foreach line $currents
  let scale_{$line} = abs(end_{$line})
end

* bands
* every current within 5 % of its settled value
foreach line $currents
  let band_{$line} = 0.05
end
* vtune sets the triode V_DS, and 3 mV of it is near 1 % of every g_m
let band_vtune = 3e-3
* vcm sets the resting level of every transconductor and the servo's target
let band_vcm = 5e-3
* vbank is the bank switches' source level and carries only their returns
let band_vbank = 10e-3
* vp as V_SG and vn as V_GS, 3 mV is a few percent of their mirrors' current
let band_vp = 3e-3
let band_vn = 3e-3

* settled levels
let vcm_v = end_vcm
let vtune_v = end_vtune
let vbank_v = end_vbank
let vsg_vp_v = end_vp
let vn_v = end_vn
let vds_triode_v = v(xdut.xcrp.xload.x)[last]
let line_csa_ua = 1e6*end_line_csa
let line_s2d_ua = 1e6*end_line_s2d
let line_buf_ua = 1e6*end_line_buf
let line_det_ua = 1e6*end_line_det
let line_cmp_ua = 1e6*end_line_cmp
print vcm_v vtune_v vbank_v vsg_vp_v vn_v vds_triode_v
print line_csa_ua line_s2d_ua line_buf_ua line_det_ua line_cmp_ua

* times from the end of the ramp, the supply at 99 %, to the last exit from the band
* The same times from 90 % of the supply are printed beside them. On the slow ramp vcm and vtune
* follow the supply up to about 2.87 V at ss_cold, inside the ramp and below the 3.0 V minimum.
* A line outside its band at the end of the fast run never settled, and reads 1e6 us.
set worst = 0
set worst90 = 0
set ramp = slow
foreach run $slow $fast
  setplot $run
  let level = 0.99*v(vdd)[length(time) - 1]
  let t_ramp = vecmin(time + (v(vdd) lt level))
  let level90 = 0.9*v(vdd)[length(time) - 1]
  let t_ninety = vecmin(time + (v(vdd) lt level90))
  foreach line $voltages $currents
    let band = {$slow}.band_{$line}
    let error = abs(x_{$line} - {$slow}.end_{$line})/{$slow}.scale_{$line}
    let t_out = vecmax(time*(error gt band))
    let t_in = vecmin(time + (time le t_out))
    if t_in > 0.5
      let t_line = 1e6
      let t_line90 = 1e6
    else
      let error_out = vecmax(error*(time eq t_out))
      let error_in = vecmax(error*(time eq t_in))
      let t_cross = t_out + (t_in - t_out)*(error_out - band)/(error_out - error_in)
      let t_line = 1e6*(t_cross - t_ramp)
      if t_line < 0
        let t_line = 0
      end
      let t_line90 = 1e6*(t_cross - t_ninety)
      if t_line90 < 0
        let t_line90 = 0
      end
    end
    let t_{$line}_{$ramp}_us = t_line
    let t_in_{$line} = t_in
    print t_{$line}_{$ramp}_us
    if t_line > $worst
      set worst = "$&t_line"
    end
    if t_line90 > $worst90
      set worst90 = "$&t_line90"
    end
  end
  set ramp = fast
end

* supply at which each line settles on the slow ramp
setplot $slow
foreach line $voltages $currents
  let supply_{$line}_v = vecmax(v(vdd)*(time eq t_in_{$line}))
  print supply_{$line}_v
end

* a cell that rests off settles on zero current in both runs
let lines_off = 0
foreach line line_csa line_s2d line_buf line_det line_cmp
  let ratio = end_{$line}/10e-6
  if abs(ratio - 1) > 0.25
    let lines_off = lines_off + 1
  end
end
print lines_off
if lines_off > 0
  set worst = 1e6
  set worst90 = 1e6
end

let t_start_us = $worst
let t_start_from_90_us = $worst90
print t_start_us t_start_from_90_us
.endc
.end
