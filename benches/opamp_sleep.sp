khobridge_opamp supply current and output leakage in sleep

* SUPPLIES
Vdda vdda 0 {vdd}
Vbench bench 0 {vdd}

* CONTROLS
* pwr falls at 5 us with a 5 ns edge, through the output resistance of a shifter.
Vpwr pwr_source 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
Rpwr pwr_source pwr 2k
Vpwr_b pwr_b_source 0 pwl(0 0 5u 0 5.005u {vdd})
Rpwr_b pwr_b_source pwr_b 2k

* REFERENCE SINK
* The sink is a cascoded NMOS mirror whose gate is grounded in sleep, as in khobridge_bias.
Vcascode cascode 0 1.5
Iref bench reference 10u
XNref reference reference 0 0 sg13_hv_nmos w=10u l=2u
XNsink sink reference 0 0 sg13_hv_nmos w=10u l=2u
XNcascode ibias cascode sink 0 sg13_hv_nmos w=10u l=2u
XNoff reference pwr_b 0 0 sg13_hv_nmos w=1u l=0.45u

* INPUTS AT VCM, OUTPUT HELD AT 1.65 V
Vcm vcm 0 {vdd/2}
Rcm_p vcm inp 100
Rcm_n vcm inn 100
Vout out 0 1.65

Xdut inp inn out ibias pwr pwr_b vdda 0 khobridge_opamp

.control
set num_threads=1
save i(vdda) i(vout) v(pwr)
tran 10n 500u

let awake_supply = 0
let sleep_supply = 0
let sleep_out = 0
meas tran awake_supply avg i(vdda) from=3u to=5u
meas tran sleep_supply avg i(vdda) from=400u to=500u
meas tran sleep_out avg i(vout) from=400u to=500u
if awake_supply < -100u
  let opamp_sleep_na = -sleep_supply*1e9
  let opamp_sleep_out_leak_na = abs(sleep_out)*1e9
  let awake_ua = -awake_supply*1e6
  echo "opamp_sleep: $&awake_ua uA before pwr fell"
  echo opamp_sleep_na = $&opamp_sleep_na
  echo opamp_sleep_out_leak_na = $&opamp_sleep_out_leak_na
else
  echo "opamp_sleep: the op-amp was not awake before pwr fell"
end
.endc
.end
