khobridge test modes in the differential mode: step at vd = 0, and short at vd = +90 mV and -90 mV, from both chopper phases
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* COMMON MODE, TEST VOLTAGE AND BRIDGE
* The bridge's common mode sits 30 mV above vcm, and each case sets vd with alter.
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 100
Vtest vtest_source 0 {vdd/2+0.5}
Rtest vtest_source vtest 1k
Vbridge bridge 0 {vdd/2+0.03}
Rbridge bridge vin 1k
Vbridge_n bridge_n 0 {vdd/2+0.03}
Rbridge_n bridge_n vin_n 1k

* CONTROLS
* Both phases from an awake operating point in phase A's pre-charge, as the sequencer runs them in step
* mode: gap 1 us, settle 2 to 10 us, step 10 to 18 us, hold A at 18 us, pre-charge B 19 to 25 us, gap, settle
* 26 to 42 us and hold B at 42 us. SETTLE and STEP are cut to 8 us each, and SETTLE2 to their sum, so that
* both samples carry the same hand-over residual and it cancels in the difference. inj rises only where
* step_on is high, and in_short follows short_on.
Vhigh high 0 {vddd}
Rpwr high pwr_l 1k
Rchop high chop_l 1k
Vcf_vcm cf_vcm_source 0 pwl(0 {vddd} 1u {vddd} 1.005u 0 19u 0 19.005u {vddd} 25u {vddd} 25.005u 0)
Rcf_vcm cf_vcm_source cf_vcm_l 1k
Vcf_sum cf_sum_source 0 pwl(0 0 2u 0 2.005u {vddd} 19u {vddd} 19.005u 0 26u 0 26.005u {vddd})
Rcf_sum cf_sum_source cf_sum_l 1k
Vtrack track_source 0 pwl(0 {vddd} 18u {vddd} 18.005u 0)
Rtrack track_source track_l 1k
Vswap swap_source 0 pwl(0 0 19u 0 19.005u {vddd})
Rswap swap_source swap_l 1k
Vtrack2 track2_source 0 pwl(0 {vddd} 42u {vddd} 42.005u 0)
Rtrack2 track2_source track2_l 1k
Vstep_on step_on 0 0
Vinj_ramp inj_ramp 0 pwl(0 0 10u 0 10.005u {vddd})
Binj inj_source 0 v = v(step_on)*v(inj_ramp)
Rinj inj_source inj_l 1k
Vshort_on short_on 0 0
Rin_short short_on in_short_l 1k
Rnormal high atb_out_l 1k
Ratb_held atb_held_l 0 1k
Cbias_good bias_good_l 0 5f

Xdut vdda vddd 0 vin vin_n vcm vtest held held2 atb pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l bias_good_l khobridge

* TEST BUS AND THE ADC'S TWO CAPACITORS
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p
Cadc held 0 1p
Cadc2 held2 0 1p

.control
set num_threads=1
op
let vddd_op = v(vddd)
let half = v(vdda)/2
set high = "$&vddd_op"
set half_vdda = "$&half"
save v(held) v(held2) v(xdut.bias_good) v(bridge) v(xdut.inj) v(xdut.in_short)

* CASES: STEP AT VD = 0, SHORT AT VD = +90 MV AND -90 MV
set names = ( step short_plus short_minus )
set step = ( 1 0 0 )
set short = ( 0 1 1 )
set vd = ( 0 0.09 -0.09 )
foreach case 1 2 3
  let plus = $half_vdda + 0.03 + $vd[$case]/2
  let minus = $half_vdda + 0.03 - $vd[$case]/2
  set plus_v = "$&plus"
  set minus_v = "$&minus"
  alter vbridge dc = $plus_v
  alter vbridge_n dc = $minus_v
  alter vstep_on dc = $high*$step[$case]
  alter vshort_on dc = $high*$short[$case]
  tran 20n 43u
  let bias_good_v = -1
  let held_v = -1
  let held2_v = -1
  let vd_v = -1
  let inj_v = -1
  let short_v = -1
  meas tran bias_good_v find v(xdut.bias_good) at=1u
  meas tran held_v find v(held) at=18.9u
  meas tran held2_v find v(held2) at=42.9u
  meas tran vd_v find v(bridge) at=5u
  meas tran inj_v find v(xdut.inj) at=15u
  meas tran short_v find v(xdut.in_short) at=5u
  if (bias_good_v < 1) | (held_v < 0) | (held2_v < 0) | (inj_v < -0.5) | (short_v < -0.5)
    echo "test_modes_diff: no run in case $names[$case]"
    quit 1
  end
  * each case must run as it was set, or an alter did not take
  let bridge_error = abs(vd_v - $plus_v)
  let inj_error = abs(inj_v/(2*$half_vdda) - $step[$case])
  let short_error = abs(short_v/(2*$half_vdda) - $short[$case])
  if (bridge_error > 1m) | (inj_error > 0.1) | (short_error > 0.1)
    echo "test_modes_diff: case $names[$case] did not run as set"
    quit 1
  end
  let difference = held2_v - held_v
  set difference_$names[$case] = "$&difference"
end
let step_difference = $difference_step
let plus_difference = $difference_short_plus
let minus_difference = $difference_short_minus
let tm_step_diff_mv = -1e3*step_difference
let tm_short_rejection_diff_db = 20*log10(abs(plus_difference - minus_difference)/(21*0.18))
echo "tm_step_diff_mv = $&tm_step_diff_mv"
echo "tm_short_rejection_diff_db = $&tm_short_rejection_diff_db"
.endc
.end
