ref buffer loop gain broken at fb into the Cf park plate, offset, settling and current
.include $ROOT/cells/khobridge_bias.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vbuffer vdda_buffer 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* BIAS
* The bias generator sinks its corner's current through the op-amp's diode, a copy of XM8.
Xbias ibias bias_good on off vdda 0 khobridge_bias
XM8 ibias ibias vdda vdda sg13_hv_pmos w=27u l=2u ng=3
Xwire_ibias ibias 0 cparasitic c=20f

* REF FROM THE BRIDGE
* The bridge's common mode sits 30 mV above vcm, behind its 1 kohm and the chopper's ref path, and ref
* also carries the op-amp's input pair.
Vcm cm_source 0 {vdd/2}
Rcm cm_source vcm 100
Vbridge bridge 0 {vdd/2 + 0.03}
Rbridge bridge ref 1.15k
XCref ref 0 cparasitic c=7p

* CF PARK PLATE
* park reaches Cf through a park switch of the size in khobridge_switches, and Cf's other plate sits on
* the op-amp output, which moves by 2 V at 3 V/us in both directions (the fast corners' slew, at every
* corner) behind 100 ohm.
XNpark park on cfa 0 sg13_hv_nmos w=10u l=0.45u
XPpark park off cfa ref sg13_hv_pmos w=25u l=0.4u
XCf cfa out cap_cmim w=25.4u l=25.4u m=20
Vout out_source 0 pwl(0 {vdd/2 - 1} 1u {vdd/2 - 1} 1.667u {vdd/2 + 1} 11u {vdd/2 + 1} 11.667u {vdd/2 - 1})
Rout out_source out 100

* BUFFER, LOOP BROKEN AT FB
* Middlebrook injection: Vprobe in series (fb = park + Vprobe), Iprobe into park.
Vprobe fb park dc 0 ac 0
Iprobe 0 park dc 0 ac 0
Xdut ref park fb vcm ibias on off vdda_buffer 0 khobridge_ref_buffer

* BUFFER OFF, PARK ON VCM
Vpark_off park_off vcm 10m
Vbuffer_off vdda_off 0 {vdd}
Xoff ref park_off park_off vcm ibias off on vdda_off 0 khobridge_ref_buffer

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let bias_ua = -1e6 * i(vdda)
let ref_buffer_idd_ua = -1e6 * i(vbuffer)
let ref_buffer_off_na = -1e9 * i(vbuffer_off)
let ref_buffer_offset_mv = 1e3 * (v(park) - v(ref))
let ref_buffer_park_ron_ohm = 10m / abs(i(vpark_off))
if ref_buffer_idd_ua < 5
  echo "ref_buffer_loop: the buffer draws $&ref_buffer_idd_ua uA, so the bias is not running"
  quit 1
end
echo ref_buffer_idd_ua = $&ref_buffer_idd_ua
echo ref_buffer_off_na = $&ref_buffer_off_na
echo ref_buffer_offset_mv = $&ref_buffer_offset_mv
echo ref_buffer_park_ron_ohm = $&ref_buffer_park_ron_ohm

* LOOP GAIN
alter vprobe acmag = 1
ac dec 40 10 1g
let tv = -v(park)/v(fb)
set voltage_plot = "$curplot"
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
let crossing = -1
let phase = 1e9
meas ac crossing when t_db=0 fall=1
meas ac phase find t_deg at=crossing
if (crossing < 0) | (phase > 1e8)
  echo "ref_buffer_loop: no unity loop gain crossing found"
  quit 1
end
let pm_deg = 180 + phase
let ref_buffer_fc_khz = crossing/1e3
echo ref_buffer_fc_khz = $&ref_buffer_fc_khz
echo pm_deg = $&pm_deg

* SETTLING OF THE PARK PLATE
* The settle time runs from the start of each out ramp to the last time park is more than 1 mV from its
* value just before the next ramp.
save v(park) v(ref) v(out) i(vbuffer)
tran 1n 21u
let error = v(park) - v(ref)
meas tran rise_final avg error from=10.5u to=11u
meas tran fall_final avg error from=20.5u to=21u
let rise_band = abs(error - rise_final) - 1m
let fall_band = abs(error - fall_final) - 1m
let rise_out = -1
let fall_out = -1
meas tran rise_out when rise_band=0 fall=last from=1u to=11u
meas tran fall_out when fall_band=0 fall=last from=11u to=21u
if (rise_out < 0) | (fall_out < 0)
  echo "ref_buffer_loop: park never entered its 1 mV band"
  quit 1
end
let ref_buffer_settle_us = 1e6 * (rise_out - 1u)
if 1e6 * (fall_out - 11u) > ref_buffer_settle_us
  let ref_buffer_settle_us = 1e6 * (fall_out - 11u)
end
meas tran rise_peak max error from=1u to=11u
meas tran fall_peak min error from=11u to=21u
let ref_buffer_swing_mv = 1e3 * abs(rise_peak - rise_final)
if 1e3 * abs(fall_peak - fall_final) > ref_buffer_swing_mv
  let ref_buffer_swing_mv = 1e3 * abs(fall_peak - fall_final)
end
echo ref_buffer_settle_us = $&ref_buffer_settle_us
echo ref_buffer_swing_mv = $&ref_buffer_swing_mv
.endc
.end
