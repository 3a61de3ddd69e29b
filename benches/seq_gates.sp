khobridge power control and sequencer gate netlists on transistors: wake-up and sleep current

.include $ROOT/build/seq/khobridge_power_control_gates.sp
.include $ROOT/build/seq/khobridge_sequencer_gates.sp

* SUPPLY AND PINS
* This block bench has no header: vddd_seq is tied to vddd through a 0 V source that reads the
* sequencer's own current, so the sequencer leaks here in SLEEP as well.
Vddd vddd 0 {vddd}
Vseq_rail vddd vddd_seq 0
Vss vss 0 0
Vhalf half 0 {vddd/2}

* 1 MHz clock and pins, each behind 1 kohm with 5 ns edges
Vclk clk_src 0 PULSE(0 {vddd} 500n 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 PWL(0 0 2.2u 0 2.205u {vddd})
Rrst rst_src rst_n 1k
Ven en_src 0 PWL(0 0 6.3u 0 6.305u {vddd})
Ren en_src en 1k
Rtmode0 tmode0 vss 1k
Rtmode1 tmode1 vss 1k
Ratb atb_sel vss 1k
Rchop chop vddd 1k
Rbias bias_good vddd 1k

Xcontrol clk rst_n en seq_pwr seq_cf_vcm seq_cf_sum seq_track seq_inj seq_in_short seq_atb_out seq_atb_held
+ seq_swap seq_chop_en seq_track2 seq_sample seq_ready en_sync seq_clk seq_rst_n switch_on_b live pwr cf_vcm
+ cf_sum track inj in_short atb_out atb_held swap chop_en track2 sample sample2 ready vddd vss
+ khobridge_power_control_gates
Xseq seq_clk seq_rst_n en_sync tmode0 tmode1 atb_sel chop bias_good seq_pwr seq_cf_vcm seq_cf_sum seq_track
+ seq_inj seq_in_short seq_atb_out seq_atb_held seq_swap seq_chop_en seq_track2 seq_sample seq_ready vddd_seq vss
+ khobridge_sequencer_gates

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

* The kit's MOS models lose edges at default tolerances here (a flop passes its input through).
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(ready) v(pwr) v(half) i(Vddd) i(Vseq_rail)
tran 100n 106u

* SLEEP CURRENT
* three whole clock cycles after reset and before en
meas tran sleep_avg avg i(Vddd) from=3u to=6u
meas tran sleep_seq_avg avg i(Vseq_rail) from=3u to=6u
let logic_sleep_na = -sleep_avg * 1e9
let control_sleep_na = -(sleep_avg + sleep_seq_avg) * 1e9
echo "logic_sleep_na = $&logic_sleep_na"
echo "control_sleep_na = $&control_sleep_na"

* WAKE-UP
let pwr_at = -1
let ready_at = -1
meas tran pwr_at when v(pwr)=v(half) rise=1
meas tran ready_at when v(ready)=v(half) rise=1
* lowest ready after its first rise, which must stay above half the supply
let later = time gt (ready_at + 50n)
let ready_low = vecmin(v(ready) * later + 10 * (1 - later))
let half_level = v(half)[0]
if pwr_at gt 6.3u
  let pwr_us = (pwr_at - 6.3u) * 1e6
  echo "seq_pwr_us = $&pwr_us"
end
if (ready_at gt 6.3u) & (ready_low gt half_level)
  let ready_us = (ready_at - 6.3u) * 1e6
  echo "ready_us = $&ready_us"
else
  echo "seq_gates: ready did not rise once and stay high"
end

meas tran active_avg avg i(Vddd) from=30u to=90u
let logic_active_na = -active_avg * 1e9
echo "logic_active_na = $&logic_active_na"
.endc
.end
