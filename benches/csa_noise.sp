csa output noise and enc with a 5 pF, 1 nA detector
.option method=gear reltol=1e-4

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
xbias vcm vbank vp vn vtune ib vdd vdd vdd vdd vdd 0 bias

* detector
* the diode carries the leakage that the source sets and makes its shot noise, and the
* 100 pF return holds its far end so that the noise current reaches the input. dpantenna
* has no transit time, so its series resistance adds no noise through a diffusion capacitance
cdetector in 0 5p
xleak in leak_return dpantenna
ileak leak_return 0 1n
cleak leak_return 0 100p
iinject 0 in dc 0 ac 1

* csa with the converter input and wire load
xcsa in out 0 vdd ib vdd 0 csa
xconverter out 0 cap_cmim w=5.8u l=5.8u
xwire out 0 cparasitic c=20f

.control

* pulse peak through an ideal fifth-order semi-gaussian shaper, cr and two biquads peaking at 250 ns
* the pulse of a unit charge is the inverse transform of the csa's transimpedance times the shaper,
* summed over the log grid. the same sum on an ideal 200 fF integrator is checked against the
* closed form (0.26736 of the step, 0.0344863 for the normalized noise bandwidth) below
ac dec 200 1k 1g
let f = real(frequency)
let points = length(f)
let df = f[1,points-1] - f[0,points-2]
let tau = 250n/2.3425
let s = j(2*pi*f*tau)
let shaper = 7.418914*s/((s+1.4767)*(s*s+2.8334*s+2.3645233)*(s*s+2.4074*s+3.1375939))
let pulse = -v(out)*shaper
let ideal = shaper/j(2*pi*f*200f)
let peak = 0
let peak_ideal = 0
let time = 100n
while time < 600n
  let phase = 2*pi*f*time
  let y = real(pulse)*cos(phase) - imag(pulse)*sin(phase)
  let y_ideal = real(ideal)*cos(phase) - imag(ideal)*sin(phase)
  let h = mean((y[0,points-2] + y[1,points-1])*df)*(points-1)
  let h_ideal = mean((y_ideal[0,points-2] + y_ideal[1,points-1])*df)*(points-1)
  if h > peak
    let peak = h
    let peak_time = time
  end
  if h_ideal > peak_ideal
    let peak_ideal = h_ideal
  end
  let time = time + 1n
end
let peak_time_ns = peak_time*1e9
let shaped_gain_mv_fc = peak/0.267360*1e-12
print peak_time_ns shaped_gain_mv_fc
set peak_value = "$&peak"
set peak_ideal_value = "$&peak_ideal"

* enc from the whole spectrum
noise v(out) iinject dec 50 1k 100meg
setplot noise1
let f = frequency
let points = length(f)
let df = f[1,points-1] - f[0,points-2]
let tau = 250n/2.3425
let s = j(2*pi*f*tau)
let weight = mag(7.418914*s/((s+1.4767)*(s*s+2.8334*s+2.3645233)*(s*s+2.4074*s+3.1375939)))^2
let density = onoise_spectrum^2*weight
let shaped = mean((density[0,points-2] + density[1,points-1])*df)*(points-1)/2
let enc_csa_e = sqrt(shaped)/(1.602177e-19*$peak_value)
let white = mean((weight[0,points-2] + weight[1,points-1])*df)*(points-1)/2
let weighting_check = sqrt(white)/$peak_ideal_value/(sqrt(0.0344863/tau)*200f/0.267360)
print enc_csa_e weighting_check

* noise in the shaper band
noise v(out) iinject dec 50 300k 5meg 1
let noise_uv = onoise_total*1e6
print noise_uv

* five largest contributors in the band
* the band's plot is written and read back because ngspice can't look up the noise
* vectors of osdi devices by name until then. the leakage diode's three junctions count
* as one device
write contributions.raw
load contributions.raw
let onoise_total_leakage = sqrt(onoise_total_d.xleak.d1^2 + onoise_total_d.xleak.d2^2 + onoise_total_d.xleak.d3^2)
set devices = ( leakage )
foreach device xm_input xm_load xm_feedback xm_reset xm_follower xm_follow_source
  set devices = ( $devices n.xcsa.{$device}.nsg13_hv_pmos )
end
foreach device xm_sink xm_cascode
  set devices = ( $devices n.xcsa.{$device}.nsg13_hv_nmos )
end
set devices = ( $devices n.xcsa.xr_sink_source.nr1 )

* bias devices, from the bias cell's ib_csa line to the filtered gates
set bias_devices = ( n.xbias.xpref.nsg13_hv_pmos n.xbias.xrref.nr1 n.xbias.xpsink.nsg13_hv_pmos n.xbias.xnsink.nsg13_hv_nmos n.xbias.xncsa.nsg13_hv_nmos )
foreach device xm_ib xm_nref xm_sink_ref xm_load_diode xm_sink_start_p xm_load_start xm_cascode_start xm_replica_input xm_replica xm_follow_diode
  set bias_devices = ( $bias_devices n.xcsa.{$device}.nsg13_hv_pmos )
end
foreach device xm_nbias xm_cascode_diode xm_sink_diode xm_load_ref xm_sink_start_n xm_replica_sink xm_follow_ref
  set bias_devices = ( $bias_devices n.xcsa.{$device}.nsg13_hv_nmos )
end
foreach device xr_sink xr_load xr_cascode xr_sink_diode
  set bias_devices = ( $bias_devices n.xcsa.{$device}.nr1 )
end
let bias_uv = 0
foreach device $bias_devices
  let bias_uv = bias_uv + (onoise_total_{$device}*1e6)^2
end
let bias_uv = sqrt(bias_uv)
print bias_uv

set devices = ( $devices $bias_devices )
let values = vector($#devices)
let k = 0
foreach device $devices
  let values[k] = onoise_total_{$device}*1e6
  let k = k + 1
end
let rank = 1
while rank <= 5
  let best = -1
  let index = 0
  let k = 0
  foreach device $devices
    if values[k] > best
      let best = values[k]
      let index = k
      set best_device = $device
    end
    let k = k + 1
  end
  echo "contributor_$&rank is $best_device"
  echo contributor_{$&rank}_uv = $&best
  let values[index] = -1
  let rank = rank + 1
end

* saturation margins of the signal branch at rest
op
let input_margin_v = v(vdd) - v(xcsa.fold) - @n.xcsa.xm_input.nsg13_hv_pmos[vdss]
let sink_margin_v = v(xcsa.fold) - v(xcsa.sink_source) - @n.xcsa.xm_sink.nsg13_hv_nmos[vdss]
let cascode_margin_v = v(xcsa.amp) - v(xcsa.fold) - @n.xcsa.xm_cascode.nsg13_hv_nmos[vdss]
let load_margin_v = v(vdd) - v(xcsa.amp) - @n.xcsa.xm_load.nsg13_hv_pmos[vdss]
let follow_margin_v = v(vdd) - v(out) - @n.xcsa.xm_follow_source.nsg13_hv_pmos[vdss]
print input_margin_v sink_margin_v cascode_margin_v load_margin_v follow_margin_v
.endc
.end
