khobridge_opamp phase margin in the filter loop, tracking and pre-charge, test mux on

* SUPPLIES AND CONTROLS
Vdda vdda 0 {vdd}
Vpwr pwr 0 {vdd}
Vpwr_b pwr_b 0 0

* REFERENCE
* Each copy sinks its reference through a cascoded NMOS mirror on the bench supply, as
* khobridge_bias does.
Vbench bench 0 {vdd}
Vcascode cascode 0 1.5

* TRACKING COPY
* Cf sits between sum and fb, the Cinj plate is on vcm, and the hold switch and test mux are
* closed. Each closed switch is an rppd of its on-resistance, 1 kohm or 2 kohm (mux). At
* w = 2 um the kit's rppd is 129.2 ohm/um plus 37 ohm, which sets every length below.
Iref_t bench reference_t 10u
XNref_t reference_t reference_t 0 0 sg13_hv_nmos w=10u l=2u
XNsink_t sink_t reference_t 0 0 sg13_hv_nmos w=10u l=2u
XNcascode_t ibias_t cascode sink_t 0 sg13_hv_nmos w=10u l=2u
Vcm_t vcm_source_t 0 {vdd/2}
Rcm_t vcm_source_t vcm_t 100
Vbridge_t bridge_t 0 {vdd/2}
Rbridge_t bridge_t vin_t 1k
XRa_t vin_t mid_t 0 rppd w=2u l=154.5u
XRb_t mid_t sum_t 0 rppd w=2u l=154.5u
XRf_t sum_t fb_t 0 rppd w=2u l=3173u
XCf_t cfa_t fb_t cap_cmim w=113.7u l=113.7u
XSsum_t cfa_t sum_t 0 rppd w=2u l=7.45u
XCinj_t sum_t cinj_t cap_cmim w=35.96u l=35.96u
XSinj_t cinj_t vcm_t 0 rppd w=2u l=7.45u
Vprobe_t fb_t out_t dc 0 ac 0
Iprobe_t 0 fb_t dc 0 ac 0
XShold_t out_t held_t 0 rppd w=2u l=7.45u
XChold_t held_t 0 cap_cmim w=81.65u l=81.65u
Cadc_t held_t 0 1p
XSmux_t out_t atb_t 0 rppd w=2u l=15.19u
Catb_t atb_t 0 25p
XWsum_t sum_t 0 cparasitic c=30f
XWout_t out_t 0 cparasitic c=40f
Xdut_t vcm_t sum_t out_t ibias_t pwr pwr_b vdda 0 khobridge_opamp

* PRE-CHARGE COPY
* The Cf plate is parked on vcm, so the loop is Rf alone and Cf loads the output.
Iref_p bench reference_p 10u
XNref_p reference_p reference_p 0 0 sg13_hv_nmos w=10u l=2u
XNsink_p sink_p reference_p 0 0 sg13_hv_nmos w=10u l=2u
XNcascode_p ibias_p cascode sink_p 0 sg13_hv_nmos w=10u l=2u
Vcm_p vcm_source_p 0 {vdd/2}
Rcm_p vcm_source_p vcm_p 100
Vbridge_p bridge_p 0 {vdd/2}
Rbridge_p bridge_p vin_p 1k
XRa_p vin_p mid_p 0 rppd w=2u l=154.5u
XRb_p mid_p sum_p 0 rppd w=2u l=154.5u
XRf_p sum_p fb_p 0 rppd w=2u l=3173u
XCf_p cfa_p fb_p cap_cmim w=113.7u l=113.7u
XSvcm_p cfa_p vcm_p 0 rppd w=2u l=7.45u
XCinj_p sum_p cinj_p cap_cmim w=35.96u l=35.96u
XSinj_p cinj_p vcm_p 0 rppd w=2u l=7.45u
Vprobe_p fb_p out_p dc 0 ac 0
Iprobe_p 0 fb_p dc 0 ac 0
XShold_p out_p held_p 0 rppd w=2u l=7.45u
XChold_p held_p 0 cap_cmim w=81.65u l=81.65u
Cadc_p held_p 0 1p
XSmux_p out_p atb_p 0 rppd w=2u l=15.19u
Catb_p atb_p 0 25p
XWsum_p sum_p 0 cparasitic c=30f
XWout_p out_p 0 cparasitic c=40f
Xdut_p vcm_p sum_p out_p ibias_p pwr pwr_b vdda 0 khobridge_opamp

.control
set num_threads=1
op
let out_track = v(out_t)
let out_precharge = v(out_p)
echo "opamp_filter_pm: outputs at $&out_track and $&out_precharge V"

* VOLTAGE INJECTION
alter vprobe_t acmag = 1
alter vprobe_p acmag = 1
ac dec 40 10 1g
let v1_t = v(fb_t)
let i1_t = i(vprobe_t)
let v1_p = v(fb_p)
let i1_p = i(vprobe_p)
set voltage_plot = "$curplot"

* CURRENT INJECTION
alter vprobe_t acmag = 0
alter vprobe_p acmag = 0
alter iprobe_t acmag = 1
alter iprobe_p acmag = 1
ac dec 40 10 1g
let v2_t = v(fb_t)
let i2_t = i(vprobe_t)
let v2_p = v(fb_p)
let i2_p = i(vprobe_p)
* Return ratios from both injections (Tian), Vprobe positive on the fb side.
let t_t = -1/(1 - 1/(2*({$voltage_plot}.i1_t*v2_t - {$voltage_plot}.v1_t*i2_t) + {$voltage_plot}.v1_t + i2_t))
let t_p = -1/(1 - 1/(2*({$voltage_plot}.i1_p*v2_p - {$voltage_plot}.v1_p*i2_p) + {$voltage_plot}.v1_p + i2_p))
let db_t = db(t_t)
let db_p = db(t_p)
let deg_t = 180/pi*cph(t_t)
let deg_p = 180/pi*cph(t_p)

* CROSSINGS
let track_crossing_hz = -1
let precharge_crossing_hz = -1
let track_phase_deg = 0
let precharge_phase_deg = 0
meas ac track_crossing_hz when db_t=0 fall=1
meas ac track_phase_deg find deg_t at=track_crossing_hz
meas ac precharge_crossing_hz when db_p=0 fall=1
meas ac precharge_phase_deg find deg_p at=precharge_crossing_hz
if track_crossing_hz > 1e4
  let opamp_pm_track_deg = 180 + track_phase_deg
  echo opamp_pm_track_deg = $&opamp_pm_track_deg
else
  echo "opamp_filter_pm: no tracking crossing found"
end
if precharge_crossing_hz > 1e4
  let opamp_pm_precharge_deg = 180 + precharge_phase_deg
  echo opamp_pm_precharge_deg = $&opamp_pm_precharge_deg
else
  echo "opamp_filter_pm: no pre-charge crossing found"
end
.endc
.end
