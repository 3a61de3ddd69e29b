* khobridge top level: filter, bias, sample-and-hold, test mux and level shifters
.subckt khobridge vdda vddd vss vin vcm vtest held atb pwr_l cf_vcm_l cf_sum_l track_l inj_l
+ in_short_l atb_out_l atb_held_l bias_good_l

* LEVEL SHIFTERS
Xshift vddd vdda vss pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l atb_out_l atb_held_l
+ pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b track track_b inj inj_b in_short in_short_b
+ atb_out atb_out_b atb_held atb_held_b bias_good bias_good_l khobridge_level_shifters

* BIAS
Xbias ibias bias_good pwr pwr_b vdda vss khobridge_bias

* FILTER, LOOP CLOSED AT OUT
Xfilter vin vcm vtest out out ibias pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b inj inj_b
+ in_short in_short_b vdda vss khobridge_filter

* SAMPLE-AND-HOLD AND TEST MUX
Xhold out held track track_b vdda vss khobridge_sample_hold
Xmux out held atb atb_out atb_out_b atb_held atb_held_b vdda vss khobridge_test_mux

* ESTIMATED WIRE LOADS
Xwire_out out vss cparasitic c=40f
Xwire_held held vss cparasitic c=30f
Xwire_ibias ibias vss cparasitic c=20f
.ends khobridge
