khobridge_bias start-up into the op-amp's bias mirror
.include $ROOT/cells/khobridge_opamp.sp

* SUPPLIES
Vdd vdda 0 pwl(0 0 5u {vdd})
Vdrv vdrv 0 pwl(0 0 5u {vdd})
Vss vss 0 0

* PWR FROM A SHIFTER OUTPUT STAGE
Vpwr pwr_src 0 pwl(0 0 10u 0 10.005u {vdd})
Rpwr pwr_src pwr_in 1k
XDP1 pwr_b pwr_in vdrv vdrv sg13_hv_pmos w=2u l=0.4u
XDN1 pwr_b pwr_in vss vss sg13_hv_nmos w=1u l=0.45u
XDP2 pwr pwr_b vdrv vdrv sg13_hv_pmos w=2u l=0.4u
XDN2 pwr pwr_b vss vss sg13_hv_nmos w=1u l=0.45u

* OP-AMP AS LOAD
* The op-amp runs as a follower on vcm, so its mirror, tail and second stage draw their real currents
* from ibias through the sense source.
Vcm vcm_src 0 pwl(0 0 5u {vdd/2})
Rcm vcm_src vcm 100
Cout out 0 10p
Vsense ibias_op ibias 0
Xopamp vcm out out ibias_op pwr pwr_b vdda vss khobridge_opamp

* DOWN-SHIFTER INPUT ON BIAS_GOOD
XGN good_l bias_good vss vss sg13_hv_nmos w=1u l=0.45u

Xdut ibias bias_good pwr pwr_b vdda vss khobridge_bias

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vsense) i(vdd) v(bias_good) v(vdda)
tran 5n 40u

let edge = 10u
let final = -1
let awake = -1
meas tran final avg i(vsense) from=30u to=40u
meas tran awake avg i(vdd) from=30u to=40u

* Settled is the last exit from a 5 percent band, so an overshoot from the start-up kick is not counted.
let band_error = abs(i(vsense) - final) - 0.05 * final
let half_vdda = 0.5 * v(vdda)
let settled = -1
let good = -1
meas tran settled when band_error=0 fall=last from=10u to=40u
meas tran good when v(bias_good)=half_vdda rise=1 from=10u

if final > 1u and settled > 10u and good > 10u
  let start_us = (settled - edge) * 1e6
  let bias_good_us = (good - edge) * 1e6
  let bias_ua = final * 1e6
  let supply_ua = -awake * 1e6
  echo start_us = $&start_us
  echo bias_good_us = $&bias_good_us
  echo bias_ua = $&bias_ua
  echo supply_ua = $&supply_ua
else
  echo bias generator did not start into the op-amp, or bias_good did not rise
  quit 1
end
.endc
.end
