khobridge filter loop gain, broken between out and fb, in track and pre-charge, test mux off and on
.include $ROOT/cells/khobridge_filter.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* COMMON MODE, BRIDGE AND TEST VOLTAGE
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 100
Vbridge bridge 0 {vdd/2}
Rbridge bridge vin 1k
Vtest vtest_source 0 {vdd/2}
Rtest vtest_source vtest 1k

* CONTROLS, SET FOR EACH CASE BELOW
Vpwr pwr_l 0 {vddd}
Vcf_vcm cf_vcm_l 0 0
Vcf_sum cf_sum_l 0 {vddd}
Vtrack track_l 0 {vddd}
Vinj inj_l 0 0
Vin_short in_short_l 0 0
Vatb_out atb_out_l 0 0
Vatb_held atb_held_l 0 0

* LEAVES AS IN THE TOP LEVEL, LOOP BROKEN BETWEEN OUT AND FB
Xshift vddd vdda 0 pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l atb_out_l atb_held_l
+ pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b track track_b inj inj_b in_short in_short_b
+ atb_out atb_out_b atb_held atb_held_b bias_good bias_good_l khobridge_level_shifters
Xbias ibias bias_good pwr pwr_b vdda 0 khobridge_bias
Xfilter vin vcm vtest out fb ibias pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b inj inj_b
+ in_short in_short_b vdda 0 khobridge_filter
Xhold out held track track_b vdda 0 khobridge_sample_hold
Xmux out held atb atb_out atb_out_b atb_held atb_held_b vdda 0 khobridge_test_mux
Xwire_out out 0 cparasitic c=40f
Xwire_held held 0 cparasitic c=30f
Xwire_ibias ibias 0 cparasitic c=20f
Cadc held 0 1p
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p

* MIDDLEBROOK INJECTION: Vprobe in series (fb = out + Vprobe), Iprobe into out
Vprobe fb out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1
op
let vddd_op = v(vddd)
set high = "$&vddd_op"
set names = ( track_bus_off track_bus_on precharge_bus_off precharge_bus_on )

* CASES: TRACK OR PRE-CHARGE, TEST BUS OFF OR ON
* A failed measure keeps an old value, so each case starts its crossing and phase from a marker and stops
* the run if the unity crossing was not found.
foreach case 1 2 3 4
  let bus = 1 - $case % 2
  let precharge = floor(($case - 1)/2)
  alter vcf_vcm dc = $high*precharge
  alter vcf_sum dc = $high*(1 - precharge)
  alter vatb_out dc = $high*bus
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 1g
  let tv = -v(out)/v(fb)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let ti = (1 + i(vprobe))/(-i(vprobe))
  let t = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  wrdata loop_$names[$case].txt t_db t_deg
  let crossing = -1
  let phase = 1e9
  meas ac crossing when t_db=0 fall=1
  meas ac phase find t_deg at=crossing
  if (crossing < 0) | (phase > 1e8)
    echo "loop $names[$case]: no unity loop gain crossing found"
    quit 1
  end
  let pm_deg = 180 + phase
  let fc_khz = crossing/1e3
  echo "loop $names[$case]: unity loop gain at $&fc_khz kHz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
