khobridge level shifters: power-up from 0 V in both supply orders, up to en
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp
* Copy 1 has the chain bench's supplies (vdda first), copy 2 the test-mode bench's (vddd first). Each
* copy is the whole analog circuit, so the shifters see their neighbours' gates and the vcm and vtest
* ramps coupling into them. The shifters' inputs come from the power control's isolation gates, which
* sit low until en, here as 1 kohm to 0, and the sequencer, which only reads bias_good_l, is left out.

* SUPPLIES FROM 0 V
Vdda_1 vdda_1 0 pwl(0 0 1u 0 3u {vdd})
Vddd_1 vddd_1 0 pwl(0 0 4u 0 5u {vddd})
Vref_1 ref_1 0 pwl(0 0 1u 0 3u {vdd/2})
Vdda_2 vdda_2 0 pwl(0 0 3u 0 5u {vdd})
Vddd_2 vddd_2 0 pwl(0 0 1u 0 2u {vddd})
Vref_2 ref_2 0 pwl(0 0 3u 0 5u {vdd/2})

* WHOLE CIRCUIT WITH THE BRIDGE, VCM AND THE TESTER, UP WITH VDDA
.subckt powerup_case vddd vdda ref
Rcm ref vcm 100
Rbridge ref vin 1k
Rbridge_n ref vin_n 1k
Rtest ref vtest 1k
Rin in 0 1k
Xdut vdda vddd 0 vin vin_n vcm vtest held held2 atb in in in in in in in in in in in bias_good_l khobridge
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p
Cseq bias_good_l 0 10f
.ends powerup_case
X1 vddd_1 vdda_1 ref_1 powerup_case
X2 vddd_2 vdda_2 ref_2 powerup_case

.control
set num_threads=1
save v(vdda_1) v(vdda_2)
+ v(x1.xdut.pwr) v(x1.xdut.cf_vcm) v(x1.xdut.cf_sum) v(x1.xdut.track) v(x1.xdut.inj) v(x1.xdut.in_short) v(x1.xdut.atb_out) v(x1.xdut.atb_held)
+ v(x1.xdut.swap) v(x1.xdut.chop) v(x1.xdut.track2)
+ v(x1.xdut.pwr_b) v(x1.xdut.cf_vcm_b) v(x1.xdut.cf_sum_b) v(x1.xdut.track_b) v(x1.xdut.inj_b) v(x1.xdut.in_short_b) v(x1.xdut.atb_out_b)
+ v(x1.xdut.atb_held_b) v(x1.xdut.swap_b) v(x1.xdut.chop_b) v(x1.xdut.track2_b) v(x1.bias_good_l)
+ v(x2.xdut.pwr) v(x2.xdut.cf_vcm) v(x2.xdut.cf_sum) v(x2.xdut.track) v(x2.xdut.inj) v(x2.xdut.in_short) v(x2.xdut.atb_out) v(x2.xdut.atb_held)
+ v(x2.xdut.swap) v(x2.xdut.chop) v(x2.xdut.track2)
+ v(x2.xdut.pwr_b) v(x2.xdut.cf_vcm_b) v(x2.xdut.cf_sum_b) v(x2.xdut.track_b) v(x2.xdut.inj_b) v(x2.xdut.in_short_b) v(x2.xdut.atb_out_b)
+ v(x2.xdut.atb_held_b) v(x2.xdut.swap_b) v(x2.xdut.chop_b) v(x2.xdut.track2_b) v(x2.bias_good_l)
tran 5n 10u

* SLEEP STATE
* Highest true output or bias_good_l from t = 0, and largest shortfall of a complement from vdda once
* both supplies are up (5 us), each up to en at 10 us. A failed measure keeps its old value, so each
* one starts from a marker.
let high_x1 = 0
foreach signal x1.xdut.pwr x1.xdut.cf_vcm x1.xdut.cf_sum x1.xdut.track x1.xdut.inj x1.xdut.in_short x1.xdut.atb_out x1.xdut.atb_held
+ x1.xdut.swap x1.xdut.chop x1.xdut.track2 x1.bias_good_l
  let high = -1
  meas tran high max v($signal) from=0 to=10u
  if high < -0.5
    echo "powerup: no value of $signal"
    quit 1
  end
  if high > high_x1
    let high_x1 = high
  end
end
let low_x1 = 0
foreach signal x1.xdut.pwr_b x1.xdut.cf_vcm_b x1.xdut.cf_sum_b x1.xdut.track_b x1.xdut.inj_b x1.xdut.in_short_b x1.xdut.atb_out_b
+ x1.xdut.atb_held_b x1.xdut.swap_b x1.xdut.chop_b x1.xdut.track2_b
  let shortfall = v(vdda_1) - v($signal)
  let low = -1
  meas tran low max shortfall from=5u to=10u
  if low < -0.5
    echo "powerup: no value of $signal"
    quit 1
  end
  if low > low_x1
    let low_x1 = low
  end
end
let high_x2 = 0
foreach signal x2.xdut.pwr x2.xdut.cf_vcm x2.xdut.cf_sum x2.xdut.track x2.xdut.inj x2.xdut.in_short x2.xdut.atb_out x2.xdut.atb_held
+ x2.xdut.swap x2.xdut.chop x2.xdut.track2 x2.bias_good_l
  let high = -1
  meas tran high max v($signal) from=0 to=10u
  if high < -0.5
    echo "powerup: no value of $signal"
    quit 1
  end
  if high > high_x2
    let high_x2 = high
  end
end
let low_x2 = 0
foreach signal x2.xdut.pwr_b x2.xdut.cf_vcm_b x2.xdut.cf_sum_b x2.xdut.track_b x2.xdut.inj_b x2.xdut.in_short_b x2.xdut.atb_out_b
+ x2.xdut.atb_held_b x2.xdut.swap_b x2.xdut.chop_b x2.xdut.track2_b
  let shortfall = v(vdda_2) - v($signal)
  let low = -1
  meas tran low max shortfall from=5u to=10u
  if low < -0.5
    echo "powerup: no value of $signal"
    quit 1
  end
  if low > low_x2
    let low_x2 = low
  end
end
let powerup_high_vdda_first_mv = high_x1 * 1e3
let powerup_high_vddd_first_mv = high_x2 * 1e3
let powerup_low_vdda_first_mv = low_x1 * 1e3
let powerup_low_vddd_first_mv = low_x2 * 1e3
echo "powerup_high_vdda_first_mv = $&powerup_high_vdda_first_mv"
echo "powerup_high_vddd_first_mv = $&powerup_high_vddd_first_mv"
echo "powerup_low_vdda_first_mv = $&powerup_low_vdda_first_mv"
echo "powerup_low_vddd_first_mv = $&powerup_low_vddd_first_mv"
.endc
.end
