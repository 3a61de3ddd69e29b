bias generator start-up after a supply ramp, then supply collapse

* SUPPLIES
* Supply ramps up, holds, then collapses so that bias_good can be seen to fall.
Vdd vdda 0 pwl(0 0 10u {vdd} 60u {vdd} 100u 0)
Vdrv vdrv 0 pwl(0 0 10u {vdd} 60u {vdd} 100u 0)
Vss vss 0 0

* PWR FROM A SHIFTER OUTPUT STAGE
Vpwr pwr_src 0 pwl(0 0 10u 0 15u 0 15.005u {vdd} 60u {vdd} 100u 0)
Rpwr pwr_src pwr_in 1k
XDP1 pwr_b pwr_in vdrv vdrv sg13_hv_pmos w=2u l=0.4u
XDN1 pwr_b pwr_in vss vss sg13_hv_nmos w=1u l=0.45u
XDP2 pwr pwr_b vdrv vdrv sg13_hv_pmos w=2u l=0.4u
XDN2 pwr pwr_b vss vss sg13_hv_nmos w=1u l=0.45u
XCI pwr_in vss cparasitic c=20f
XCP pwr vss cparasitic c=50f
XCPB pwr_b vss cparasitic c=50f

* OP-AMP BIAS DIODE AS LOAD
XLOAD load load vdda vdda sg13_hv_pmos w=20u l=2u
Vsense load ibias 0
XCL load vss cparasitic c=200f

* DOWN-SHIFTER INPUT ON BIAS_GOOD
XGN good_l bias_good vss vss sg13_hv_nmos w=1u l=0.45u
XCG bias_good vss cparasitic c=10f

Xdut ibias bias_good pwr pwr_b vdda vss khobridge_bias

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vsense) i(vdd) v(bias_good) v(vdda)
tran 5n 100u

let edge = 15u
let idle = -1
let final = -1
let awake = -1
let peak = -1
meas tran idle avg i(vdd) from=12u to=15u
meas tran final avg i(vsense) from=50u to=60u
meas tran awake avg i(vdd) from=50u to=60u
meas tran peak max i(vsense) from=15u to=60u

* Settled is the last exit from a 5 percent band, so an overshoot from the start-up kick is not counted as started.
let band_error = abs(i(vsense) - final) - 0.05 * final
let half_vdda = 0.5 * v(vdda)
let settled = -1
let good = -1
let lost = -1
meas tran settled when band_error=0 fall=last from=15u to=60u
meas tran good when v(bias_good)=half_vdda rise=1 from=15u
meas tran lost when v(bias_good)=half_vdda fall=1 from=60u

if final > 1u and settled > 15u and good > 15u and lost > 60u
  let start_us = (settled - edge) * 1e6
  let bias_good_us = (good - edge) * 1e6
  let bias_ua = final * 1e6
  let bias_peak_ua = peak * 1e6
  let bias_total_ua = -awake * 1e6
  let bias_sleep_na = -idle * 1e9
  meas tran bias_good_off_v find v(vdda) at=$&lost
  echo start_us = $&start_us
  echo bias_good_us = $&bias_good_us
  echo bias_ua = $&bias_ua
  echo bias_peak_ua = $&bias_peak_ua
  echo bias_total_ua = $&bias_total_ua
  echo bias_sleep_na = $&bias_sleep_na
else
  echo bias generator did not start, or bias_good did not fall
end
.endc
.end
