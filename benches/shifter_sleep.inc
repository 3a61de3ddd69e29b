* Level shifters in their sleep state from power-up to en, sourced in .control after the transient
* SLEEP STATE CHECK
* The bench sets t_up (both supplies up) and t_en (en rises). Each true output and bias_good_l must stay
* low from t = 0, and each complement at vdda once both supplies are up. A failed measure keeps its old
* value, so each one starts from a marker.
.control
let shifter_high = 0
let shifter_low = 0
foreach signal xdut.pwr xdut.cf_vcm xdut.cf_sum xdut.track xdut.inj xdut.in_short xdut.atb_out xdut.atb_held
+ xdut.swap xdut.chop xdut.track2 bias_good_l
  let high = -1
  meas tran high max v($signal) from=0 to=$t_en
  if high < -0.5
    echo "shifter sleep check: no value of $signal before en"
    quit 1
  end
  if high > shifter_high
    let shifter_high = high
  end
end
foreach signal xdut.pwr_b xdut.cf_vcm_b xdut.cf_sum_b xdut.track_b xdut.inj_b xdut.in_short_b xdut.atb_out_b
+ xdut.atb_held_b xdut.swap_b xdut.chop_b xdut.track2_b
  let shortfall = v(vdda) - v($signal)
  let low = -1
  meas tran low max shortfall from=$t_up to=$t_en
  if low < -0.5
    echo "shifter sleep check: no value of $signal between power-up and en"
    quit 1
  end
  if low > shifter_low
    let shifter_low = low
  end
end
let shifter_high_mv = shifter_high*1e3
let shifter_low_mv = shifter_low*1e3
echo "shifter_high_mv = $&shifter_high_mv"
echo "shifter_low_mv = $&shifter_low_mv"
.endc
