* vddd to vdda shifter, true and complement outputs
.subckt khobridge_level_shifter_up in out out_b vddd vdda vss

* INPUT INVERTER
Xinv in_b in vddd vss sg13g2_inv_1

* LATCH
* node_b is high in sleep. With vddd absent neither input device conducts, so the latch decides the
* power-up alone: a cmim lifts node_b with vdda, and XMp1 and XMn8 are the stronger halves.
* XMn8 also holds node down against the gate coupling of XMp3, which would drag it up with vdda.
XMn1 node_b in vss vss sg13_hv_nmos w=4u l=0.45u ng=2            ; overpowers XMp1 with 1.08 V on its gate, nmos_l0.5 17 uA/um at slow_cold
XMn2 node in_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2            ; as XMn1
XMp1 node_b node vdda vdda sg13_hv_pmos w=1u l=2u ng=1           ; pmos_l2 12 uA/um at 2 V, under half of XMn1 at 3 V, slow_cold
XMp2 node node_b vdda vdda sg13_hv_pmos w=0.8u l=2u ng=1         ; narrower than XMp1, so the power-up race leans to sleep
XMn8 node node_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1           ; keepers, off on the side an input pulls down
XMn9 node_b node vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XCup vdda node_b cap_cmim w=2.6u l=2.6u                          ; 10 fF, about half the node's own load

* OUTPUT BUFFERS
* Each output drives up to 1 pF of switch gates. Near vdda = 0.7 V no device conducts, out follows vdda
* through its neighbours' gates and XMp4's drain well, and mid would float low and open XMp4 onto out.
* XCmid lifts mid with vdda so that XMp4 stays off, and XCout holds out down against the coupling.
XCmid vdda mid cap_cmim w=5.2u l=5.2u                            ; 40 fF, twice the drivers' gates; twice that gained only 11 mV
XCout vss out cap_cmim w=3.65u l=3.65u                           ; 20 fF, drawn cell's power-up peak at slow_cold from 298 to 182 mV
XMn3 mid node vss vss sg13_hv_nmos w=1u l=0.45u ng=1             ; prestage at a quarter of the driver
XMp3 mid node vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1
XMn4 out mid vss vss sg13_hv_nmos w=4u l=0.45u ng=2              ; drivers wn 4 at 1 pF, 1.2 ns at slow_cold
XMp4 out mid vdda vdda sg13_hv_pmos w=10u l=0.45u ng=2
XMn5 mid_b node_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMp5 mid_b node_b vdda vdda sg13_hv_pmos w=2.5u l=0.45u ng=1
XMn6 out_b mid_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMp6 out_b mid_b vdda vdda sg13_hv_pmos w=10u l=0.45u ng=2
.ends khobridge_level_shifter_up

.subckt khobridge_level_shifters vddd vdda vss pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l atb_out_l
+ atb_held_l swap_l chop_l track2_l pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b track track_b inj inj_b in_short
+ in_short_b atb_out atb_out_b atb_held atb_held_b swap swap_b chop chop_b track2 track2_b bias_good bias_good_l

* UP SHIFTERS
Xpwr pwr_l pwr pwr_b vddd vdda vss khobridge_level_shifter_up
Xcf_vcm cf_vcm_l cf_vcm cf_vcm_b vddd vdda vss khobridge_level_shifter_up
Xcf_sum cf_sum_l cf_sum cf_sum_b vddd vdda vss khobridge_level_shifter_up
Xtrack track_l track track_b vddd vdda vss khobridge_level_shifter_up
Xinj inj_l inj inj_b vddd vdda vss khobridge_level_shifter_up
Xin_short in_short_l in_short in_short_b vddd vdda vss khobridge_level_shifter_up
Xatb_out atb_out_l atb_out atb_out_b vddd vdda vss khobridge_level_shifter_up
Xatb_held atb_held_l atb_held atb_held_b vddd vdda vss khobridge_level_shifter_up
Xswap swap_l swap swap_b vddd vdda vss khobridge_level_shifter_up
Xchop chop_l chop chop_b vddd vdda vss khobridge_level_shifter_up
Xtrack2 track2_l track2 track2_b vddd vdda vss khobridge_level_shifter_up

* DOWN SHIFTER
* An hv inverter on vddd takes the 3.3 V gate swing, then a kit inverter restores polarity.
* With bias_good high the hv PMOS gate sits 2 V above its vddd source, so it is firmly off.
XMn7 bias_good_b bias_good vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMp7 bias_good_b bias_good vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1   ; pmos_l0.5 4.2 uA/um at 1.08 V, slow_cold
Xinv_bias bias_good_l bias_good_b vddd vss sg13g2_inv_1
XCdown vddd bias_good_b cap_cmim w=3.65u l=3.65u                ; 20 fF lifts bias_good_b with vddd while XMp7 is still below threshold
.ends khobridge_level_shifters
