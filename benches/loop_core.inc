* The whole circuit's leaves as the top cell wires them, with the filter loop broken between out and fb
* and the park plate buffer's loop broken between park and its inverting input; each bench sets its cases
.include $ROOT/cells/khobridge_filter.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* COMMON MODE, BRIDGE AND TEST VOLTAGE
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 100
Vbridge bridge 0 {vdd/2}
Rbridge bridge vin 1k
Vbridge_n bridge_n 0 {vdd/2}
Rbridge_n bridge_n vin_n 1k
Vtest vtest_source 0 {vdd/2}
Rtest vtest_source vtest 1k

* CONTROLS, SET FOR EACH CASE
Vpwr pwr_l 0 {vddd}
Vcf_vcm cf_vcm_l 0 0
Vcf_sum cf_sum_l 0 {vddd}
Vtrack track_l 0 {vddd}
Vtrack2 track2_l 0 0
Vinj inj_l 0 0
Vin_short in_short_l 0 0
Vatb_out atb_out_l 0 0
Vatb_held atb_held_l 0 0
Vswap swap_l 0 0
Vchop chop_l 0 0

* LEAVES AS IN THE TOP LEVEL
Xshift vddd vdda 0 pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l atb_out_l atb_held_l swap_l chop_l
+ track2_l pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b track track_b inj inj_b in_short in_short_b atb_out
+ atb_out_b atb_held atb_held_b swap swap_b chop chop_b track2 track2_b bias_good bias_good_l
+ khobridge_level_shifters
Xbias ibias bias_good pwr pwr_b vdda 0 khobridge_bias
Xchop vin vin_n vcm drive ref swap swap_b chop chop_b in_short in_short_b vdda 0 khobridge_chopper
Xbuffer ref park buffer_fb vcm ibias chop chop_b vdda 0 khobridge_ref_buffer
Xfilter drive ref vcm vtest out fb park ibias pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b inj inj_b
+ in_short in_short_b vdda 0 khobridge_filter
Xhold out held track track_b swap vdda 0 khobridge_sample_hold
Xhold2 out held2 track2 track2_b 0 vdda 0 khobridge_sample_hold
Xmux out held atb atb_out atb_out_b atb_held atb_held_b swap vdda 0 khobridge_test_mux
Xwire_out out 0 cparasitic c=60f
Xwire_held held 0 cparasitic c=30f
Xwire_held2 held2 0 cparasitic c=30f
Xwire_ibias ibias 0 cparasitic c=30f
Xwire_drive drive 0 cparasitic c=20f
Xwire_ref ref 0 cparasitic c=30f
Xwire_park park 0 cparasitic c=20f
Cadc held 0 1p
Cadc2 held2 0 1p
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p

* MIDDLEBROOK INJECTION: a series source (fb = out + Vprobe) and a shunt current into out, and the same
* pair at the buffer's output
Vprobe fb out dc 0 ac 0
Iprobe 0 out dc 0 ac 0
Vbuffer_probe buffer_fb park dc 0 ac 0
Ibuffer_probe 0 park dc 0 ac 0
