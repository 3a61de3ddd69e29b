khobridge switched logic rail, the routed power control and sequencer on the kit's cells behind the header
.include $ROOT/cells/khobridge_logic_switch.sp
.include $ROOT/build/seq/khobridge_power_control_routed.sp
.include $ROOT/build/seq/khobridge_sequencer_routed.sp

* SUPPLY FROM 0 V
Vddd vddd 0 pwl(0 0 1u 0 2u {vddd})

* CLOCK AND PINS FROM THE CHIP, 5 NS EDGES
* en is written out every 0.2 ns through its edge, as the clock is, and stays high to the end.
.include $ROOT/benches/clock.inc
Vrst rst_source 0 pwl(0 0 3u 0 3.005u {vddd})
Rrst rst_source rst_n 1k
Ven en_source 0 pwl(
+ 0 0 3.2995u 0 3.2997u 0 3.2999u 0 3.3001u {0.02*vddd} 3.3003u {0.06*vddd} 3.3005u {0.1*vddd}
+ 3.3007u {0.14*vddd} 3.3009u {0.18*vddd} 3.3011u {0.22*vddd} 3.3013u {0.26*vddd} 3.3015u {0.3*vddd}
+ 3.3017u {0.34*vddd} 3.3019u {0.38*vddd} 3.3021u {0.42*vddd} 3.3023u {0.46*vddd} 3.3025u {0.5*vddd}
+ 3.3027u {0.54*vddd} 3.3029u {0.58*vddd} 3.3031u {0.62*vddd} 3.3033u {0.66*vddd} 3.3035u {0.7*vddd}
+ 3.3037u {0.74*vddd} 3.3039u {0.78*vddd} 3.3041u {0.82*vddd} 3.3043u {0.86*vddd} 3.3045u {0.9*vddd}
+ 3.3047u {0.94*vddd} 3.3049u {0.98*vddd} 3.3051u {vddd} 3.3053u {vddd} 3.3055u {vddd} 3.3057u {vddd}
+ 3.3059u {vddd})
Ren en_source en 1k
Rtmode0 tmode0 0 1k
Rtmode1 tmode1 0 1k
Ratb_sel atb_sel 0 1k
Rchop chop 0 1k

* BIAS_GOOD FROM THE DOWN-SHIFTER, UP WITH VDDD
Vbias_good bias_good_source 0 pwl(0 0 1u 0 2u {vddd})
Rbias_good bias_good_source bias_good_l 1k

* STEP CONTROL AT SWITCH-ON
* Drives only its resistor, and its corners bound the step to 0.2 ns for the 300 ns of the rail's rise
* (see the design failure notes).
Vstep step 0 pulse(0 1m 5.5u 0.2n 0.2n 0.2n 0.8n 375)
Rstep step 0 1k

* POWER CONTROL ON VDDD, SEQUENCER ON VDDD_SEQ
Xcontrol clk rst_n en seq_pwr seq_cf_vcm seq_cf_sum seq_track seq_inj seq_in_short seq_atb_out seq_atb_held
+ seq_swap seq_chop_en seq_track2 seq_sample seq_ready en_sync seq_clk seq_rst_n switch_on_b live pwr_l
+ cf_vcm_l cf_sum_l track_l inj_l in_short_l atb_out_l atb_held_l swap_l chop_l track2_l sample sample2 ready
+ vddd 0 khobridge_power_control_routed
Xswitch vddd vddd_seq switch_on_b 0 khobridge_logic_switch
Xseq seq_clk seq_rst_n en_sync tmode0 tmode1 atb_sel chop bias_good_l seq_pwr seq_cf_vcm seq_cf_sum seq_track
+ seq_inj seq_in_short seq_atb_out seq_atb_held seq_swap seq_chop_en seq_track2 seq_sample seq_ready vddd_seq 0
+ khobridge_sequencer_routed

* LOADS
* The level shifters' inputs, and the chip's pins
Cpwr pwr_l 0 5f
Ccf_vcm cf_vcm_l 0 5f
Ccf_sum cf_sum_l 0 5f
Ctrack track_l 0 5f
Cinj inj_l 0 5f
Cin_short in_short_l 0 5f
Catb_out atb_out_l 0 5f
Catb_held atb_held_l 0 5f
Cswap swap_l 0 5f
Cchop chop_l 0 5f
Ctrack2 track2_l 0 5f
Csample sample 0 1p
Csample2 sample2 0 1p
Cready ready 0 1p

.control
set num_threads=1
save v(vddd) v(vddd_seq) v(switch_on_b) v(live) v(pwr_l)

* en_sync rises at 4.5 us, switch_on at 5.5 us and live at 6.5 us, and the sequencer then enters
* PRECHARGE and counts for five clock edges.
tran 10n 12u

* RISE AND LOWEST RAIL
* Rise from switch_on_b falling through half of vddd to vddd_seq at 0.95 of vddd, and the lowest
* vddd_seq from live rising to the end, which takes in every awake clock edge.
let vddd_final = v(vddd)[length(v(vddd))-1]
let half_vddd = vddd_final/2
let rail_good = 0.95*vddd_final
let switch_at = -1
let rail_at = -1
let live_at = -1
let pwr_at = -1
meas tran switch_at when v(switch_on_b)=$&half_vddd fall=1 from=3u
meas tran rail_at when v(vddd_seq)=$&rail_good rise=1 from=3u
meas tran live_at when v(live)=$&half_vddd rise=1 from=3u
meas tran pwr_at when v(pwr_l)=$&half_vddd rise=1 from=3u
if (switch_at lt 5u) | (rail_at lt switch_at) | (live_at lt switch_at) | (pwr_at lt live_at)
  echo "rail: switch_on, the rail, live or pwr did not rise after en"
  quit 1
end
let rail_up_us = (rail_at - switch_at)*1e6
echo "rail_up_us = $&rail_up_us"
let awake = time ge live_at
let rail_min_ratio = vecmin(v(vddd_seq)/vddd_final*awake + 10*(1 - awake))
echo "rail_min_ratio = $&rail_min_ratio"
.endc
.end
