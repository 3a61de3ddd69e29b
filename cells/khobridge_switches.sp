.subckt khobridge_switches mid cfa sum cinj vcm park well vtest in_short in_short_b cf_vcm cf_vcm_b cf_sum
+ cf_sum_b inj inj_b vdda vss

* The PMOS wells of the short and Cf switches sit on well, which the filter ties to the park plate's node:
* the buffer's copy of ref in the differential mode and vcm in the single-ended mode. Every node these
* switches touch stays within tens of millivolts of it, so their junctions carry almost no bias. On vdda
* their gate-edge leakage (about 5 pA per um at fast_hot) put 0.36 nA into sum, and on vcm they leaked
* 255 pA into sum at fast_hot once ref sat 130 mV above vcm.
* Hazard: the well must be a low impedance. On ref itself, behind the bridge, a junction lifted by sum at
* power-up lifts ref, which lifts out and sum again, and the wake-up transient stopped there.

* INPUT SHORT, MID TO VCM
XNSH mid in_short vcm vss sg13_hv_nmos w=60u l=0.45u ng=6      ; 39 ohm at vcm + 0.1 V, slow_cold
XPSH mid in_short_b vcm well sg13_hv_pmos w=150u l=0.4u ng=6    ; 2.5 times the NMOS for hole mobility

* CF PLATE TO THE PARK PLATE
XNCV cfa cf_vcm park vss sg13_hv_nmos w=10u l=0.45u             ; 234 ohm at slow_cold, 4.5 ns with Cf
XPCV cfa cf_vcm_b park well sg13_hv_pmos w=25u l=0.4u

* CF PLATE TO SUM
XNCS cfa cf_sum sum vss sg13_hv_nmos w=10u l=0.45u             ; in the loop, zero near 35 MHz
XPCS cfa cf_sum_b sum well sg13_hv_pmos w=25u l=0.4u

* INJECTION PLATE SELECTOR
* vtest swings 1 V either side of vcm, so these wells must stay on vdda.
XNIV cinj inj_b vcm vss sg13_hv_nmos w=4u l=0.45u              ; at most 1.1 kohm, 2 ns with Cinj
XPIV cinj inj vcm vdda sg13_hv_pmos w=10u l=0.4u
XNIT cinj inj vtest vss sg13_hv_nmos w=4u l=0.45u
XPIT cinj inj_b vtest vdda sg13_hv_pmos w=10u l=0.4u
.ends khobridge_switches
