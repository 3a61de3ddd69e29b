khobridge level shifters: delay, static current and power-up state

* COPY 1: STEADY SUPPLIES
* Inputs come from kit buffers on their own supply, so only the shifters draw from vddd_1 and vdda_1.
Vdda_1 vdda_1 0 {vdd}
Vddd_1 vddd_1 0 {vddd}
Vdrv vdrv 0 {vddd}
Vhalf_a half_a 0 {vdd/2}
Vhalf_d half_d 0 {vddd/2}
Vin in_src 0 PWL(0 0 20u 0 20.005u {vddd} 40u {vddd} 40.005u 0)
Rin in_src in_1 1k
Vbias bias_src 0 PWL(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0)
Rbias bias_src bias_1 1k
Xb1 l1_pwr in_1 vdrv 0 sg13g2_buf_1
Xb2 l1_cf_vcm in_1 vdrv 0 sg13g2_buf_1
Xb3 l1_cf_sum in_1 vdrv 0 sg13g2_buf_1
Xb4 l1_track in_1 vdrv 0 sg13g2_buf_1
Xb5 l1_inj in_1 vdrv 0 sg13g2_buf_1
Xb6 l1_in_short in_1 vdrv 0 sg13g2_buf_1
Xb7 l1_atb_out in_1 vdrv 0 sg13g2_buf_1
Xb8 l1_atb_held in_1 vdrv 0 sg13g2_buf_1
Xb9 l1_swap in_1 vdrv 0 sg13g2_buf_1
Xb10 l1_chop in_1 vdrv 0 sg13g2_buf_1
Xb11 l1_track2 in_1 vdrv 0 sg13g2_buf_1
X1 vddd_1 vdda_1 0 l1_pwr l1_cf_vcm l1_cf_sum l1_track l1_inj l1_in_short l1_atb_out l1_atb_held
+ l1_swap l1_chop l1_track2
+ h1_pwr h1_pwr_b h1_cf_vcm h1_cf_vcm_b h1_cf_sum h1_cf_sum_b h1_track h1_track_b h1_inj h1_inj_b
+ h1_in_short h1_in_short_b h1_atb_out h1_atb_out_b h1_atb_held h1_atb_held_b h1_swap h1_swap_b
+ h1_chop h1_chop_b h1_track2 h1_track2_b bias_1 l1_bias_good khobridge_level_shifters
C1a h1_pwr 0 1p
C1b h1_pwr_b 0 1p
C1c h1_cf_vcm 0 1p
C1d h1_cf_vcm_b 0 1p
C1e h1_cf_sum 0 1p
C1f h1_cf_sum_b 0 1p
C1g h1_track 0 1p
C1h h1_track_b 0 1p
C1i h1_inj 0 1p
C1j h1_inj_b 0 1p
C1k h1_in_short 0 1p
C1l h1_in_short_b 0 1p
C1m h1_atb_out 0 1p
C1n h1_atb_out_b 0 1p
C1o h1_atb_held 0 1p
C1p h1_atb_held_b 0 1p
C1r h1_swap 0 1p
C1s h1_swap_b 0 1p
C1t h1_chop 0 1p
C1u h1_chop_b 0 1p
C1v h1_track2 0 1p
C1w h1_track2_b 0 1p
C1q l1_bias_good 0 10f

* COPIES 2 TO 5: POWER-UP WITH THE INPUTS ASLEEP
* 2: vdda ramps first and vddd 20 us later. 3: vddd first, vdda 20 us later. 4: vdda alone.
* 5: vdda alone over 100 us, slow enough for leakage to undo the cmim's lift of node_b.
Vdda_2 vdda_2 0 PWL(0 0 1u 0 11u {vdd})
Vddd_2 vddd_2 0 PWL(0 0 30u 0 40u {vddd})
Vdda_3 vdda_3 0 PWL(0 0 20u 0 30u {vdd})
Vddd_3 vddd_3 0 PWL(0 0 1u 0 11u {vddd})
Vdda_4 vdda_4 0 PWL(0 0 1u 0 11u {vdd})
Vddd_4 vddd_4 0 0
Vdda_5 vdda_5 0 PWL(0 0 1u 0 101u {vdd})
Vddd_5 vddd_5 0 0
.subckt powerup_case vddd vdda
Rin in 0 1k
Rbias bias 0 1k
X1 vddd vdda 0 in in in in in in in in in in in
+ pwr pwr_b cf_vcm cf_vcm_b cf_sum cf_sum_b track track_b inj inj_b
+ in_short in_short_b atb_out atb_out_b atb_held atb_held_b swap swap_b chop chop_b track2 track2_b
+ bias bias_l khobridge_level_shifters
Ca pwr 0 1p
Cb pwr_b 0 1p
Cc cf_vcm 0 1p
Cd cf_vcm_b 0 1p
Ce cf_sum 0 1p
Cf cf_sum_b 0 1p
Cg track 0 1p
Ch track_b 0 1p
Ci inj 0 1p
Cj inj_b 0 1p
Ck in_short 0 1p
Cl in_short_b 0 1p
Cm atb_out 0 1p
Cn atb_out_b 0 1p
Co atb_held 0 1p
Cp atb_held_b 0 1p
Cr swap 0 1p
Cs swap_b 0 1p
Ct chop 0 1p
Cu chop_b 0 1p
Cv track2 0 1p
Cw track2_b 0 1p
Cq bias_l 0 10f
.ends powerup_case
X2 vddd_2 vdda_2 powerup_case
X3 vddd_3 vdda_3 powerup_case
X4 vddd_4 vdda_4 powerup_case
X5 vddd_5 vdda_5 powerup_case

.control
set num_threads=1
save v(half_a) v(half_d) v(l1_pwr) v(h1_pwr) v(h1_pwr_b) v(bias_1) v(l1_bias_good) i(Vdda_1) i(Vddd_1)
+ v(x2.pwr) v(x2.cf_vcm) v(x2.cf_sum) v(x2.track) v(x2.inj) v(x2.in_short) v(x2.atb_out) v(x2.atb_held)
+ v(x2.swap) v(x2.chop) v(x2.track2)
+ v(x3.pwr) v(x3.cf_vcm) v(x3.cf_sum) v(x3.track) v(x3.inj) v(x3.in_short) v(x3.atb_out) v(x3.atb_held)
+ v(x3.swap) v(x3.chop) v(x3.track2)
+ v(x4.pwr) v(x4.cf_vcm) v(x4.cf_sum) v(x4.track) v(x4.inj) v(x4.in_short) v(x4.atb_out) v(x4.atb_held)
+ v(x4.swap) v(x4.chop) v(x4.track2)
+ v(x5.pwr) v(x5.cf_vcm) v(x5.cf_sum) v(x5.track) v(x5.inj) v(x5.in_short) v(x5.atb_out) v(x5.atb_held)
+ v(x5.swap) v(x5.chop) v(x5.track2)
+ v(x2.pwr_b) v(x3.pwr_b) v(x4.pwr_b) v(x5.pwr_b) v(x2.bias_l) v(x3.bias_l)
tran 10n 130u 0 50n

* DELAY
* from the vddd input at half vddd to each vdda output at half vdda
* The down shifter trips near an NMOS threshold, so its rising output can lead the input's midpoint.
* A measure that finds nothing leaves its 1 s start value.
let up_rise = 1
let up_fall = 1
let upb_fall = 1
let upb_rise = 1
let down_rise = 1
let down_fall = 1
meas tran up_rise trig v(l1_pwr) val=v(half_d)[0] rise=1 targ v(h1_pwr) val=v(half_a)[0] rise=1
meas tran upb_fall trig v(l1_pwr) val=v(half_d)[0] rise=1 targ v(h1_pwr_b) val=v(half_a)[0] fall=1
meas tran up_fall trig v(l1_pwr) val=v(half_d)[0] fall=1 targ v(h1_pwr) val=v(half_a)[0] fall=1
meas tran upb_rise trig v(l1_pwr) val=v(half_d)[0] fall=1 targ v(h1_pwr_b) val=v(half_a)[0] rise=1
meas tran down_rise trig v(bias_1) val=v(half_a)[0] rise=1 targ v(l1_bias_good) val=v(half_d)[0] rise=1
meas tran down_fall trig v(bias_1) val=v(half_a)[0] fall=1 targ v(l1_bias_good) val=v(half_d)[0] fall=1
let delays = vector(6)
let delays[0] = up_rise
let delays[1] = upb_fall
let delays[2] = up_fall
let delays[3] = upb_rise
let delays[4] = down_rise
let delays[5] = down_fall
if vecmax(delays) lt 1u
  let ls_delay_ns = vecmax(delays[0,3]) * 1e9
  let ls_down_delay_ns = vecmax(delays[4,5]) * 1e9
  echo "ls_delay_ns = $&ls_delay_ns"
  echo "ls_down_delay_ns = $&ls_down_delay_ns"
  let ls_up_rise_ns = up_rise * 1e9
  let ls_up_fall_ns = up_fall * 1e9
  echo "ls_up_rise_ns = $&ls_up_rise_ns"
  echo "ls_up_fall_ns = $&ls_up_fall_ns"
else
  echo "level_shift: an output edge is missing"
end

* STATIC CURRENT
* both supplies of copy 1, inputs low and then high, well after the edges
meas tran vdda_low avg i(Vdda_1) from=12u to=19u
meas tran vddd_low avg i(Vddd_1) from=12u to=19u
meas tran vdda_high avg i(Vdda_1) from=32u to=39u
meas tran vddd_high avg i(Vddd_1) from=32u to=39u
let static_low = -(vdda_low + vddd_low) * 1e9
let static_high = -(vdda_high + vddd_high) * 1e9
echo "ls_static_low_na = $&static_low"
echo "ls_static_high_na = $&static_high"
let ls_static_na = max(static_low, static_high)
echo "ls_static_na = $&ls_static_na"

* POWER-UP
* Every true output stays below 0.3 V, every complement ends high, and bias_good_l reads 0.
let true_max = 0
let true_max = max(true_max, vecmax(v(x2.pwr)))
let true_max = max(true_max, vecmax(v(x2.cf_vcm)))
let true_max = max(true_max, vecmax(v(x2.cf_sum)))
let true_max = max(true_max, vecmax(v(x2.track)))
let true_max = max(true_max, vecmax(v(x2.inj)))
let true_max = max(true_max, vecmax(v(x2.in_short)))
let true_max = max(true_max, vecmax(v(x2.atb_out)))
let true_max = max(true_max, vecmax(v(x2.atb_held)))
let true_max = max(true_max, vecmax(v(x2.swap)))
let true_max = max(true_max, vecmax(v(x2.chop)))
let true_max = max(true_max, vecmax(v(x2.track2)))
let true_max = max(true_max, vecmax(v(x3.pwr)))
let true_max = max(true_max, vecmax(v(x3.cf_vcm)))
let true_max = max(true_max, vecmax(v(x3.cf_sum)))
let true_max = max(true_max, vecmax(v(x3.track)))
let true_max = max(true_max, vecmax(v(x3.inj)))
let true_max = max(true_max, vecmax(v(x3.in_short)))
let true_max = max(true_max, vecmax(v(x3.atb_out)))
let true_max = max(true_max, vecmax(v(x3.atb_held)))
let true_max = max(true_max, vecmax(v(x3.swap)))
let true_max = max(true_max, vecmax(v(x3.chop)))
let true_max = max(true_max, vecmax(v(x3.track2)))
let true_max = max(true_max, vecmax(v(x4.pwr)))
let true_max = max(true_max, vecmax(v(x4.cf_vcm)))
let true_max = max(true_max, vecmax(v(x4.cf_sum)))
let true_max = max(true_max, vecmax(v(x4.track)))
let true_max = max(true_max, vecmax(v(x4.inj)))
let true_max = max(true_max, vecmax(v(x4.in_short)))
let true_max = max(true_max, vecmax(v(x4.atb_out)))
let true_max = max(true_max, vecmax(v(x4.atb_held)))
let true_max = max(true_max, vecmax(v(x4.swap)))
let true_max = max(true_max, vecmax(v(x4.chop)))
let true_max = max(true_max, vecmax(v(x4.track2)))
let true_max = max(true_max, vecmax(v(x5.pwr)))
let true_max = max(true_max, vecmax(v(x5.cf_vcm)))
let true_max = max(true_max, vecmax(v(x5.cf_sum)))
let true_max = max(true_max, vecmax(v(x5.track)))
let true_max = max(true_max, vecmax(v(x5.inj)))
let true_max = max(true_max, vecmax(v(x5.in_short)))
let true_max = max(true_max, vecmax(v(x5.atb_out)))
let true_max = max(true_max, vecmax(v(x5.atb_held)))
let true_max = max(true_max, vecmax(v(x5.swap)))
let true_max = max(true_max, vecmax(v(x5.chop)))
let true_max = max(true_max, vecmax(v(x5.track2)))
let last = length(time) - 1
let complement_min = min(min(v(x2.pwr_b)[last], v(x3.pwr_b)[last]), min(v(x4.pwr_b)[last], v(x5.pwr_b)[last]))
let bias_l_max = max(v(x2.bias_l)[last], v(x3.bias_l)[last])
let ls_true_max_mv = true_max * 1e3
echo "ls_true_max_mv = $&ls_true_max_mv"
let ls_powerup_ok = (true_max lt 0.3) & (complement_min gt 1.8 * v(half_a)[0]) & (bias_l_max lt 0.1)
echo "ls_powerup_ok = $&ls_powerup_ok"
.endc
.end
