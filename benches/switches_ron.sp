switch on-resistance, off leakage into sum and thermal noise

* SUPPLIES
Vdd vdda 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}
Voff off 0 0

* STATE A: SHORT, CF TO THE PARK PLATE, INJECTION PLATE ON VCM
* park and well sit on vcm in every instance, as in the single-ended mode.
Vsig vcm_a 0 1.5
Vma mid_a vcm_a 10m
Vca cfa_a vcm_a 10m
Via cinj_a vcm_a 10m
Vsa sum_a vcm_a 0
Vta vtest_a vcm_a 0
Xa mid_a cfa_a sum_a cinj_a vcm_a vcm_a vcm_a vtest_a on off on off off on off on vdda vss khobridge_switches

* STATE B: CF TO SUM, INJECTION PLATE ON VTEST
Vcmb vcm_b vcm_a 0
Vsb sum_b vcm_a 0
Vcb cfa_b sum_b 10m
Vtb vtest_b vcm_a 0
Vib cinj_b vtest_b 10m
Vmb mid_b vcm_a 0
Xb mid_b cfa_b sum_b cinj_b vcm_b vcm_b vcm_b vtest_b off on off on on off on off vdda vss khobridge_switches

* LEAKAGE INTO SUM, HOLD AND PRECHARGE
* Sum sits 10 mV off vcm, a pessimistic op-amp offset across the open cf_vcm switch.
Vcml vcm_l 0 {vdd/2}
Vsh sum_h vcm_l 10m
Vsp sum_p vcm_l 10m
Xh mid_h cfa_h sum_h cinj_h vcm_l vcm_l vcm_l vcm_l off on off on on off off on vdda vss khobridge_switches
Xp mid_p cfa_p sum_p cinj_p vcm_l vcm_l vcm_l vcm_l off on on off off on off on vdda vss khobridge_switches
XCmh mid_h vss cparasitic c=1p
XCmp mid_p vss cparasitic c=1p
XCch cinj_h vss cparasitic c=1p
XCcp cinj_p vss cparasitic c=1p
XCfp cfa_p vss cparasitic c=1p
XCfh cfa_h vss cparasitic c=1p

* NOISE, SWITCH INTO 1 PF, AGAINST A 1 KOHM REFERENCE
Vcmn vcm_n 0 {vdd/2} ac 1
Xna mid_na cfa_na sum_na cinj_na vcm_n vcm_n vcm_n vcm_n on off on off off on off on vdda vss khobridge_switches
Xnb mid_nb cfa_nb vcm_n cinj_nb vcm_n vcm_n vcm_n vtest_nb off on off on on off on off vdda vss khobridge_switches
Vtn vtest_nb vcm_n 0
XCn1 mid_na vss cparasitic c=1p
XCn2 cfa_na vss cparasitic c=1p
XCn3 cinj_na vss cparasitic c=1p
XCn4 cfa_nb vss cparasitic c=1p
XCn5 cinj_nb vss cparasitic c=1p
XCn6 sum_na vss cparasitic c=1p
XCn7 mid_nb vss cparasitic c=1p
Rref ref vcm_n 1k
XCref ref vss cparasitic c=1p

.control
set num_threads=1

* NOISE AS AN EQUIVALENT RESISTANCE
* Each noise run leaves its spectrum in the odd-numbered plot noise1, noise3 and so on.
noise v(ref) vcmn dec 1 1k 10k
noise v(mid_na) vcmn dec 1 1k 10k
noise v(cfa_na) vcmn dec 1 1k 10k
noise v(cfa_nb) vcmn dec 1 1k 10k
noise v(cinj_na) vcmn dec 1 1k 10k
noise v(cinj_nb) vcmn dec 1 1k 10k
let reference = noise1.onoise_spectrum[0]^2 / 1k
let sw_noise_short_ohm = noise3.onoise_spectrum[0]^2 / reference
let sw_noise_cf_vcm_ohm = noise5.onoise_spectrum[0]^2 / reference
let sw_noise_cf_sum_ohm = noise7.onoise_spectrum[0]^2 / reference
let sw_noise_inj_vcm_ohm = noise9.onoise_spectrum[0]^2 / reference
let sw_noise_inj_vtest_ohm = noise11.onoise_spectrum[0]^2 / reference
echo sw_noise_short_ohm = $&sw_noise_short_ohm
echo sw_noise_cf_vcm_ohm = $&sw_noise_cf_vcm_ohm
echo sw_noise_cf_sum_ohm = $&sw_noise_cf_sum_ohm
echo sw_noise_inj_vcm_ohm = $&sw_noise_inj_vcm_ohm
echo sw_noise_inj_vtest_ohm = $&sw_noise_inj_vtest_ohm

* Noise runs first, since a save list leaves .noise with no output.
save v(vdda) i(vma) i(vca) i(via) i(vcb) i(vib) i(vsh) i(vsp)

* RON OVER THE SIGNAL RANGE
dc vsig 0.3 3.3 0.01
let half = v(vdda)[0] / 2
let low = half - 0.1
let high = half + 0.1
let test_low = half - 1
let test_high = half + 1
let ron_short = 10m / abs(i(vma))
let ron_cf_vcm = 10m / abs(i(vca))
let ron_inj_vcm = 10m / abs(i(via))
let ron_cf_sum = 10m / abs(i(vcb))
let ron_inj_vtest = 10m / abs(i(vib))
meas dc sw_ron_short_ohm max ron_short from=$&low to=$&high
meas dc sw_ron_cf_vcm_ohm max ron_cf_vcm from=$&low to=$&high
meas dc sw_ron_cf_sum_ohm max ron_cf_sum from=$&low to=$&high
meas dc sw_ron_inj_vcm_ohm max ron_inj_vcm from=$&low to=$&high
meas dc sw_ron_inj_vtest_ohm max ron_inj_vtest from=$&test_low to=$&test_high
let sw_ron_cf_ohm = sw_ron_cf_vcm_ohm
if sw_ron_cf_sum_ohm > sw_ron_cf_ohm
  let sw_ron_cf_ohm = sw_ron_cf_sum_ohm
end
echo sw_ron_cf_ohm = $&sw_ron_cf_ohm

* LEAKAGE
op
let leak_hold = abs(i(vsh))
let leak_precharge = abs(i(vsp))
let sw_leak_sum_pa = 1e12 * leak_hold
if leak_precharge > leak_hold
  let sw_leak_sum_pa = 1e12 * leak_precharge
end
let sw_leak_hold_pa = 1e12 * leak_hold
let sw_leak_precharge_pa = 1e12 * leak_precharge
echo sw_leak_sum_pa = $&sw_leak_sum_pa
echo sw_leak_hold_pa = $&sw_leak_hold_pa
echo sw_leak_precharge_pa = $&sw_leak_precharge_pa
.endc
.end
