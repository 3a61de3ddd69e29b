* Inverting active-RC low-pass, gain -10 and pole 20 kHz, with out and fb brought out apart
.subckt khobridge_filter drive ref vcm vtest out fb park ibias pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b
+ inj inj_b in_short in_short_b vdda vss
Xopamp ref sum out ibias pwr pwr_b vdda vss khobridge_opamp
Xpassives drive mid sum fb cfa cinj vss khobridge_passives
Xswitches mid cfa sum cinj vcm park park vtest in_short in_short_b cf_vcm cf_vcm_b cf_sum cf_sum_b
+ inj inj_b vdda vss khobridge_switches

* ESTIMATED WIRE LOADS
* The op-amp and the passives are drawn and extracted on their own, so only the wiring between
* the three cells is estimated here.
Xwire_sum sum vss cparasitic c=20f
Xwire_mid mid vss cparasitic c=10f
Xwire_cfa cfa vss cparasitic c=20f
Xwire_cinj cinj vss cparasitic c=10f
Xwire_fb fb vss cparasitic c=30f
.ends khobridge_filter
