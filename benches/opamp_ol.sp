khobridge_opamp open-loop gain, phase and input noise in unity gain into 40 pF

* SUPPLIES AND CONTROLS
Vdda vdda 0 {vdd}
Vpwr pwr 0 {vdd}
Vpwr_b pwr_b 0 0

* REFERENCE SINK
* The reference is sunk through a cascoded NMOS mirror on its own supply, as khobridge_bias
* does. A bare current source on ibias let the operating point settle on a false solution at
* slow_cold.
Vbench bench 0 {vdd}
Vcascode cascode 0 1.5
Iref bench reference 10u
XNref reference reference 0 0 sg13_hv_nmos w=10u l=2u
XNsink sink reference 0 0 sg13_hv_nmos w=10u l=2u
XNcascode ibias cascode sink 0 sg13_hv_nmos w=10u l=2u

* COMMON MODE
* The source resistor is kept out of .noise so that the figures are the op-amp's own.
Vcm vcm_source 0 {vdd/2} ac 0
Rcm vcm_source inp 100 noisy=0

* LOOP BROKEN AT THE INVERTING INPUT
Vprobe inn out dc 0 ac 0
Iprobe 0 inn dc 0 ac 0

Cload out 0 40p
Xdut inp inn out ibias pwr pwr_b vdda 0 khobridge_opamp

.control
set num_threads=1
op
let opamp_idd_ua = -i(vdda)*1e6
let opamp_offset_mv = (v(out) - v(inp))*1e3
let vout = v(out)
echo opamp_idd_ua = $&opamp_idd_ua
echo opamp_offset_mv = $&opamp_offset_mv
echo "opamp_ol: output at $&vout V"

* VOLTAGE INJECTION
alter vprobe acmag = 1
ac dec 40 0.01 1g
let v1 = v(inn)
let i1 = i(vprobe)
set voltage_plot = "$curplot"

* CURRENT INJECTION
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 0.01 1g
let v2 = v(inn)
let i2 = i(vprobe)
* Return ratio from both injections (Tian), with the positive node of Vprobe on the return side.
let t = -1/(1 - 1/(2*({$voltage_plot}.i1*v2 - {$voltage_plot}.v1*i2) + {$voltage_plot}.v1 + i2))
let t_db = db(t)
let t_deg = 180/pi*cph(t)

let loop_a0_db = -1
let loop_crossing_hz = -1
let loop_phase_deg = 0
meas ac loop_a0_db find t_db at=0.01
meas ac loop_crossing_hz when t_db=0 fall=1
meas ac loop_phase_deg find t_deg at=loop_crossing_hz
if loop_a0_db > 60 and loop_crossing_hz > 1e5
  let opamp_a0_db = loop_a0_db
  let opamp_gbw_mhz = loop_crossing_hz/1e6
  let opamp_pm_deg = 180 + loop_phase_deg
  echo opamp_a0_db = $&opamp_a0_db
  echo opamp_gbw_mhz = $&opamp_gbw_mhz
  echo opamp_pm_deg = $&opamp_pm_deg
else
  echo "opamp_ol: loop gain measure failed, a0 $&loop_a0_db dB, crossing $&loop_crossing_hz Hz"
end

* INPUT NOISE
* 20 points a decade from 1 Hz puts 1 kHz at index 60 and 100 kHz at index 100. The density
* at 100 kHz stands for the white floor, and the flicker excess below it is carried to the
* held output through the filter's noise gain, 11 falling to 1 above 20 kHz.
alter iprobe acmag = 0
alter vcm acmag = 1
noise v(out) vcm dec 20 1 1meg
setplot previous
let opamp_vn_1k_nv = inoise_spectrum[60]*1e9
let opamp_vn_100k_nv = inoise_spectrum[100]*1e9
echo opamp_vn_1k_nv = $&opamp_vn_1k_nv
echo opamp_vn_100k_nv = $&opamp_vn_100k_nv

let white = inoise_spectrum[100]
let raw = inoise_spectrum^2 - white^2
let excess = raw * (raw gt 0) * (frequency le 1.001e5)
let gain2 = 1 + 120/(1 + (frequency/20e3)^2)
let flicker = integ(excess*gain2)
let opamp_flicker_out_uv = sqrt(flicker[length(flicker) - 1])*1e6
echo opamp_flicker_out_uv = $&opamp_flicker_out_uv

let index = 0
let corner = -1
while index < 100
  if corner < 0 and raw[index] lt white^2
    let corner = frequency[index]
  end
  let index = index + 1
end
if corner > 0
  let opamp_flicker_corner_khz = corner/1e3
  echo opamp_flicker_corner_khz = $&opamp_flicker_corner_khz
else
  echo "opamp_ol: flicker corner not below 100 kHz"
end
.endc
.end
