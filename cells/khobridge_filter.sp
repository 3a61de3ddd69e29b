* Inverting active-RC low-pass, gain -10 and pole 20 kHz, with out and fb brought out apart
.subckt khobridge_filter vin vcm vtest out fb ibias pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b
+ inj inj_b in_short in_short_b vdda vss
Xopamp vcm sum out ibias pwr pwr_b vdda vss khobridge_opamp
Xpassives vin mid sum fb cfa cinj vss khobridge_passives
Xswitches mid cfa sum cinj vcm vtest in_short in_short_b cf_vcm cf_vcm_b cf_sum cf_sum_b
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
