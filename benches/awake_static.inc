* Awake state: the level-shifter inputs as the sequencer holds them in SETTLE; the bench drives track_drive
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* COMMON MODE, BRIDGE AND TEST VOLTAGE
* The bridge's second output is only read in the differential mode, where benches move it with alter.
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 100
Vbridge bridge 0 dc {vdd/2} ac 1
Rbridge bridge vin 1k
Vbridge_n bridge_n 0 dc {vdd/2} ac 0
Rbridge_n bridge_n vin_n 1k
Vtest vtest_source 0 {vdd/2}
Rtest vtest_source vtest 1k

* CONTROLS IN SETTLE, BEHIND A CELL-LIKE 1 KOHM
* chop_drive and swap_drive stay low in the single-ended mode; a bench raises them with alter.
Vhigh high 0 {vddd}
Vchop chop_drive 0 0
Vswap swap_drive 0 0
Rpwr high pwr_l 1k
Rcf_sum high cf_sum_l 1k
Rtrack track_drive track_l 1k
Rtrack2 track2_drive track2_l 1k
Rcf_vcm cf_vcm_l 0 1k
Rinj inj_l 0 1k
Rin_short in_short_l 0 1k
Ratb_out atb_out_l 0 1k
Ratb_held atb_held_l 0 1k
Rchop chop_drive chop_l 1k
Rswap swap_drive swap_l 1k
Cbias_good bias_good_l 0 5f

Xdut vdda vddd 0 vin vin_n vcm vtest held held2 atb pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l bias_good_l khobridge

* TEST BUS AND ADC WHILE TRACKING
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p
Cadc held 0 1p
Cadc2 held2 0 1p
