khobridge differential mode common-mode rejection: the difference held2 - held at vd = 0 for a 100 mV move of the bridge's common mode
.include $ROOT/benches/chop_phases.inc

* BRIDGE AT VD = 0, COMMON MODE 30 MV ABOVE VCM, THEN 130 MV
Vbridge bridge 0 {vdd/2+0.03}
Rbridge bridge vin 1k
Rbridge_n bridge vin_n 1k

.control
set num_threads=1
op
let half = v(vdda)/2
set half_vdda = "$&half"
save v(held) v(held2) v(xdut.bias_good) v(vin) v(vin_n)
foreach case 1 2
  let level = $half_vdda + 0.03 + 0.1*($case - 1)
  set bridge_level = "$&level"
  alter vbridge dc = $bridge_level
  tran 20n 27u
  let bias_good_v = -1
  let held_v = -1
  let held2_v = -1
  let bridge_v = -1
  meas tran bias_good_v find v(xdut.bias_good) at=1u
  meas tran held_v find v(held) at=10.9u
  meas tran held2_v find v(held2) at=26.9u
  meas tran bridge_v find v(vin_n) at=10.9u
  if (bias_good_v < 1) | (held_v < 0) | (held2_v < 0)
    echo "common_mode: no run in case $case"
    quit 1
  end
  * the bridge must sit where this case put it, or the alter did not take
  let bridge_error = abs(bridge_v - $bridge_level)
  if bridge_error > 1m
    echo "common_mode: the bridge sits at $&bridge_v V in case $case, not $bridge_level V"
    quit 1
  end
  * each transient opens a plot of its own, so the differences are kept as variables
  let difference = held2_v - held_v
  if $case = 1
    set difference_low = "$&difference"
  else
    set difference_high = "$&difference"
  end
end
let cm_change_mv = ($difference_high - $difference_low)*1e3
echo "cm_change_mv = $&cm_change_mv"
.endc
.end
