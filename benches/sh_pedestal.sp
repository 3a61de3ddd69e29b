sample-and-hold pedestal, on-resistance and droop

.param half={vdd/2} top={vdd-0.5}

* SUPPLIES
Vdd vdda 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* TRACK FROM A SLOW SHIFTER OUTPUT
* Three tracking windows, each ending in a hold edge, with 20 ns ramps on track and track_b.
* Tracking from the start keeps held and the ADC capacitor off floating nodes in the operating point.
Vtrk track_src 0 pwl(0 {vdd} 3u {vdd} 3.02u 0 5u 0 5.02u {vdd} 7u {vdd} 7.02u 0
+ 9u 0 9.02u {vdd} 11u {vdd} 11.02u 0)
Vtrkb track_b_src 0 pwl(0 0 3u 0 3.02u {vdd} 5u {vdd} 5.02u 0 7u 0 7.02u {vdd}
+ 9u {vdd} 9.02u 0 11u 0 11.02u {vdd})
Rtrk track_src track 1k
Rtrkb track_b_src track_b 1k
XCT track vss cparasitic c=50f
XCTB track_b vss cparasitic c=50f

* OP-AMP OUTPUT AS A SOURCE BEHIND 1 KOHM
Vout out_src 0 pwl(0 0.5 4u 0.5 4.2u {half} 8u {half} 8.2u {top})
Rout out_src out 1k

* ADC SAMPLING SWITCH AND CAPACITOR
XNA held track adc vss sg13_hv_nmos w=1u l=0.45u
XPA held track_b adc vdrv sg13_hv_pmos w=2.5u l=0.4u
XCA adc vss cap_cmim w=25.82u l=25.82u

* isolate stays low in every instance, as in the single-ended mode.
Xdut out held track track_b vss vdda vss khobridge_sample_hold

* RON WHILE TRACKING
Vsig out_r 0 1.5
Vr held_r out_r 10m
Xr out_r held_r vdda vss vss vdda vss khobridge_sample_hold

* LEAKAGE WHILE HOLDING, HELD AND OUT AT ONE LEVEL
Vlo out_l out_r 0
Vlh held_l out_r 0
Xl out_l held_l vss vdda vss vdda vss khobridge_sample_hold

* HELD CAPACITANCE WHILE HOLDING
Vco out_c 0 {half}
Rcb held_c out_c 1g
Ic 0 held_c dc 0 ac 1
Xc out_c held_c vss vdda vss vdda vss khobridge_sample_hold

* NOISE WHILE TRACKING, AGAINST A 1 KOHM REFERENCE
Vno out_n 0 {half} ac 1
Xn out_n held_n vdda vss vss vdda vss khobridge_sample_hold
Rref ref out_n 1k
XCref ref vss cap_cmim w=81.65u l=81.65u

.options method=gear reltol=1e-4

.control
set num_threads=1

* NOISE
noise v(ref) vno dec 1 1k 10k
noise v(held_n) vno dec 1 1k 10k
let sh_noise_ohm = 1k * noise3.onoise_spectrum[0]^2 / noise1.onoise_spectrum[0]^2
echo sh_noise_ohm = $&sh_noise_ohm

* Noise runs first, since a save list leaves .noise with no output.
save v(vdda) i(vr) i(vlh) v(held_c) v(held) v(out)

* RON AND LEAKAGE OVER THE SIGNAL RANGE
dc vsig 0.3 3.3 0.01
let low = 0.4
let high = v(vdda)[0] - 0.4
let ron = 10m / abs(i(vr))
let leak = abs(i(vlh))
meas dc sh_ron_max_ohm max ron from=$&low to=$&high
meas dc leak_max max leak from=$&low to=$&high
set leak_value = "$&leak_max"

* HELD CAPACITANCE
ac lin 3 1meg 2meg
meas ac held_ohm find vm(held_c) at=1meg
let chold = 1 / (2 * pi * 1meg * held_ohm)
let sh_chold_pf = chold * 1e12
let sh_droop_uv_per_us = $leak_value / chold
echo sh_chold_pf = $&sh_chold_pf
echo sh_droop_uv_per_us = $&sh_droop_uv_per_us

* PEDESTAL AT THREE LEVELS
tran 1n 12u
meas tran before_low find v(held) at=2.95u
meas tran after_low find v(held) at=3.6u
meas tran before_mid find v(held) at=6.95u
meas tran after_mid find v(held) at=7.6u
meas tran before_top find v(held) at=10.95u
meas tran after_top find v(held) at=11.6u
let pedestal_low = (after_low - before_low) * 1e3
let pedestal_mid = (after_mid - before_mid) * 1e3
let pedestal_top = (after_top - before_top) * 1e3
let worst = abs(pedestal_low)
if abs(pedestal_mid) > worst
  let worst = abs(pedestal_mid)
end
if abs(pedestal_top) > worst
  let worst = abs(pedestal_top)
end
let sh_pedestal_max_mv = worst
echo sh_pedestal_low_mv = $&pedestal_low
echo sh_pedestal_mid_mv = $&pedestal_mid
echo sh_pedestal_top_mv = $&pedestal_top
echo sh_pedestal_max_mv = $&sh_pedestal_max_mv
.endc
.end
