* khobridge top level: chopper, filter, ref buffer, bias, two sample-and-holds, test mux and level shifters
.subckt khobridge vdda vddd vss vin vin_n vcm vtest held held2 atb pwr_l cf_vcm_l cf_sum_l track_l inj_l
+ in_short_l atb_out_l atb_held_l swap_l chop_l track2_l bias_good_l

* LEVEL SHIFTERS
Xshift vddd vdda vss pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l atb_out_l atb_held_l swap_l chop_l
+ track2_l pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b track track_b inj inj_b in_short in_short_b atb_out
+ atb_out_b atb_held atb_held_b swap swap_b chop chop_b track2 track2_b bias_good bias_good_l
+ khobridge_level_shifters

* BIAS
Xbias ibias bias_good pwr pwr_b vdda vss khobridge_bias

* INPUT CHOPPER AND PARK PLATE BUFFER
Xchop vin vin_n vcm drive ref swap swap_b chop chop_b in_short in_short_b vdda vss khobridge_chopper
Xbuffer ref park park vcm ibias chop chop_b vdda vss khobridge_ref_buffer

* FILTER, LOOP CLOSED AT OUT
Xfilter drive ref vcm vtest out out park ibias pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b inj inj_b
+ in_short in_short_b vdda vss khobridge_filter

* SAMPLE-AND-HOLDS AND TEST MUX
* held's switch and the test mux lift their wells on held to vdda on swap, once phase A is held and before
* out moves. out stays still after the phase B hold edge, so held2's well stays on out.
Xhold out held track track_b swap vdda vss khobridge_sample_hold
Xhold2 out held2 track2 track2_b vss vdda vss khobridge_sample_hold
Xmux out held atb atb_out atb_out_b atb_held atb_held_b swap vdda vss khobridge_test_mux

* ESTIMATED WIRE LOADS
Xwire_out out vss cparasitic c=60f
Xwire_held held vss cparasitic c=30f
Xwire_held2 held2 vss cparasitic c=30f
Xwire_ibias ibias vss cparasitic c=30f
Xwire_drive drive vss cparasitic c=20f
Xwire_ref ref vss cparasitic c=30f
Xwire_park park vss cparasitic c=20f
.ends khobridge
