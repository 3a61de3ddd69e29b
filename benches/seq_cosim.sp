khobridge sequencer RTL in d_cosim: differential wake-up through the kit output buffers

.include $ROOT/benches/khobridge_sequencer_cosim.inc

* SUPPLY AND PINS
Vddd vddd 0 {vddd}
Vss vss 0 0
Vhalf half 0 {vddd/2}

* clock, reset, en and bias_good from sources behind 1 kohm with 5 ns edges
Vclk clk_src 0 PULSE(0 {vddd} 500n 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 PWL(0 0 2.2u 0 2.205u {vddd})
Rrst rst_src rst_n 1k
Vbias bias_src 0 PWL(0 0 10u 0 10.005u {vddd})
Rbias bias_src bias_good 1k
Ven en_src 0 PWL(0 0 20.3u 0 20.305u {vddd})
Ren en_src en 1k
Rtmode0 tmode0 vss 1k
Rtmode1 tmode1 vss 1k
Ratb atb_sel vss 1k
Rchop chop vddd 1k

Xseq clk rst_n en tmode0 tmode1 atb_sel chop bias_good pwr cf_vcm cf_sum track inj in_short atb_out atb_held
+ swap chop_en track2 sample sample2 ready vddd vss khobridge_sequencer_cosim

* level-shifter inputs and wiring
Cpwr pwr 0 10f
Ccf_vcm cf_vcm 0 10f
Ccf_sum cf_sum 0 10f
Ctrack track 0 10f
Cinj inj 0 10f
Cin_short in_short 0 10f
Catb_out atb_out 0 10f
Catb_held atb_held 0 10f
Cswap swap 0 10f
Cchop_en chop_en 0 10f
Ctrack2 track2 0 10f
Csample sample 0 10f
Csample2 sample2 0 10f
Cready ready 0 10f

.control
set num_threads=1
save v(ready) v(pwr) v(track) v(track2) v(swap) v(chop_en) v(half)
tran 20n 130u

let pwr_at = -1
let hold_at = -1
let swap_at = -1
let hold2_at = -1
let ready_at = -1
meas tran pwr_at when v(pwr)=v(half) rise=1
meas tran hold_at when v(track)=v(half) fall=1
meas tran swap_at when v(swap)=v(half) rise=1
meas tran hold2_at when v(track2)=v(half) fall=1
meas tran ready_at when v(ready)=v(half) rise=1
let later = time gt (ready_at + 50n)
let ready_low = vecmin(v(ready) * later + 10 * (1 - later))
let chop_low = vecmin(v(chop_en) * later + 10 * (1 - later))
let half_level = v(half)[0]
if pwr_at gt 20.3u
  let pwr_us = (pwr_at - 20.3u) * 1e6
  echo "seq_cosim_pwr_us = $&pwr_us"
end
* swap must rise a whole cycle after the phase A hold edge
if (hold_at gt 20.3u) & (swap_at gt hold_at + 500n) & (hold2_at gt swap_at)
  let hold_us = (hold_at - 20.3u) * 1e6
  let hold2_us = (hold2_at - 20.3u) * 1e6
  echo "seq_cosim_hold_us = $&hold_us"
  echo "seq_cosim_hold2_us = $&hold2_us"
else
  echo "seq_cosim: the hold edges and swap are out of order"
end
if (ready_at gt hold2_at) & (ready_low gt half_level) & (chop_low gt half_level)
  let ready_us = (ready_at - 20.3u) * 1e6
  echo "ready_us = $&ready_us"
else
  echo "seq_cosim: ready did not rise once after held2 and stay high with chop_en"
end
.endc
.end
