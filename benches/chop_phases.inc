* Both chopper phases from an awake operating point in phase A's pre-charge: gap, settle, hold A,
* pre-charge B, gap, settle and hold B, with the level-shifter inputs behind a cell-like 1 kohm. SETTLE and
* SETTLE2 are cut to 8 us each, and being equal they leave the same hand-over residual in both samples,
* which cancels in the difference as it does over the sequencer's 32 cycles. The bench sets the bridge.
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* COMMON MODE AND TEST VOLTAGE
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 100
Vtest vtest_source 0 {vdd/2}
Rtest vtest_source vtest 1k

* CONTROLS
* gap 1 us, settle 2 to 10 us, hold A at 10 us, pre-charge B 11 to 17 us, gap, settle 18 to 26 us, hold B
Vhigh high 0 {vddd}
Rpwr high pwr_l 1k
Rchop high chop_l 1k
Vcf_vcm cf_vcm_source 0 pwl(0 {vddd} 1u {vddd} 1.005u 0 11u 0 11.005u {vddd} 17u {vddd} 17.005u 0)
Rcf_vcm cf_vcm_source cf_vcm_l 1k
Vcf_sum cf_sum_source 0 pwl(0 0 2u 0 2.005u {vddd} 11u {vddd} 11.005u 0 18u 0 18.005u {vddd})
Rcf_sum cf_sum_source cf_sum_l 1k
Vtrack track_source 0 pwl(0 {vddd} 10u {vddd} 10.005u 0)
Rtrack track_source track_l 1k
Vswap swap_source 0 pwl(0 0 11u 0 11.005u {vddd})
Rswap swap_source swap_l 1k
Vtrack2 track2_source 0 pwl(0 {vddd} 26u {vddd} 26.005u 0)
Rtrack2 track2_source track2_l 1k
Rinj inj_l 0 1k
Rin_short in_short_l 0 1k
Ratb_out atb_out_l 0 1k
Ratb_held atb_held_l 0 1k
Cbias_good bias_good_l 0 5f

Xdut vdda vddd 0 vin vin_n vcm vtest held held2 atb pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l bias_good_l khobridge

* TEST BUS AND THE ADC'S TWO CAPACITORS
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p
Cadc held 0 1p
Cadc2 held2 0 1p
