* Inverting active-RC low-pass, gain -10 and pole 20 kHz, with out and fb brought out apart
.subckt khobridge_filter vin vcm vtest out fb ibias pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b
+ inj inj_b in_short in_short_b vdda vss
Xopamp vcm sum out ibias pwr pwr_b vdda vss khobridge_opamp
Xpassives vin mid sum fb cfa cinj vss khobridge_passives
Xswitches mid cfa sum cinj vcm vtest in_short in_short_b cf_vcm cf_vcm_b cf_sum cf_sum_b
+ inj inj_b vdda vss khobridge_switches
.ends khobridge_filter
