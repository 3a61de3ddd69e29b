khobridge supply current asleep, awake and asleep again, with the routed logic on the kit's cells behind the header
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp
.include $ROOT/build/seq/khobridge_power_control_routed.sp
.include $ROOT/build/seq/khobridge_sequencer_routed.sp

* SUPPLIES FROM 0 V, VDDD FIRST
Vdda vdda 0 pwl(0 0 3u 0 5u {vdd})
Vddd vddd 0 pwl(0 0 1u 0 2u {vddd})

* COMMON MODE, BRIDGE AND TEST VOLTAGE, UP WITH VDDA
Vcm vcm_source 0 pwl(0 0 3u 0 5u {vdd/2})
Rcm vcm_source vcm 100
Vbridge bridge 0 pwl(0 0 3u 0 5u {vdd/2+0.1})
Rbridge bridge vin 1k
Vbridge_n bridge_n 0 pwl(0 0 3u 0 5u {vdd/2-0.1})
Rbridge_n bridge_n vin_n 1k
Vtest vtest_source 0 pwl(0 0 3u 0 5u {vdd/2})
Rtest vtest_source vtest 1k

* CLOCK AND PINS FROM THE CHIP, 5 NS EDGES
* en is written out every 0.2 ns through its edges, as the clock is, rises at en_at and is held high for
* en_hold.
.param en_at = 8.3u en_hold = 7u
.csparam en_at = {en_at}
.csparam en_hold = {en_hold}
.csparam supply_v = {vdd}
.include $ROOT/benches/clock.inc
Vrst rst_source 0 pwl(0 0 3u 0 3.005u {vddd})
Rrst rst_source rst_n 1k
Ven en_source 0 pwl(
+ 0 0 {en_at-0.5n} 0 {en_at-0.3n} 0 {en_at-0.1n} 0 {en_at+0.1n} {0.02*vddd} {en_at+0.3n} {0.06*vddd}
+ {en_at+0.5n} {0.10*vddd} {en_at+0.7n} {0.14*vddd} {en_at+0.9n} {0.18*vddd} {en_at+1.1n} {0.22*vddd}
+ {en_at+1.3n} {0.26*vddd} {en_at+1.5n} {0.30*vddd} {en_at+1.7n} {0.34*vddd} {en_at+1.9n} {0.38*vddd}
+ {en_at+2.1n} {0.42*vddd} {en_at+2.3n} {0.46*vddd} {en_at+2.5n} {0.50*vddd} {en_at+2.7n} {0.54*vddd}
+ {en_at+2.9n} {0.58*vddd} {en_at+3.1n} {0.62*vddd} {en_at+3.3n} {0.66*vddd} {en_at+3.5n} {0.70*vddd}
+ {en_at+3.7n} {0.74*vddd} {en_at+3.9n} {0.78*vddd} {en_at+4.1n} {0.82*vddd} {en_at+4.3n} {0.86*vddd}
+ {en_at+4.5n} {0.90*vddd} {en_at+4.7n} {0.94*vddd} {en_at+4.9n} {0.98*vddd} {en_at+5.1n} {vddd}
+ {en_at+5.3n} {vddd} {en_at+5.5n} {vddd} {en_at+5.7n} {vddd} {en_at+5.9n} {vddd}
+ {en_at+en_hold-0.5n} {vddd} {en_at+en_hold-0.3n} {vddd} {en_at+en_hold-0.1n} {vddd}
+ {en_at+en_hold+0.1n} {0.98*vddd} {en_at+en_hold+0.3n} {0.94*vddd} {en_at+en_hold+0.5n} {0.90*vddd}
+ {en_at+en_hold+0.7n} {0.86*vddd} {en_at+en_hold+0.9n} {0.82*vddd} {en_at+en_hold+1.1n} {0.78*vddd}
+ {en_at+en_hold+1.3n} {0.74*vddd} {en_at+en_hold+1.5n} {0.70*vddd} {en_at+en_hold+1.7n} {0.66*vddd}
+ {en_at+en_hold+1.9n} {0.62*vddd} {en_at+en_hold+2.1n} {0.58*vddd} {en_at+en_hold+2.3n} {0.54*vddd}
+ {en_at+en_hold+2.5n} {0.50*vddd} {en_at+en_hold+2.7n} {0.46*vddd} {en_at+en_hold+2.9n} {0.42*vddd}
+ {en_at+en_hold+3.1n} {0.38*vddd} {en_at+en_hold+3.3n} {0.34*vddd} {en_at+en_hold+3.5n} {0.30*vddd}
+ {en_at+en_hold+3.7n} {0.26*vddd} {en_at+en_hold+3.9n} {0.22*vddd} {en_at+en_hold+4.1n} {0.18*vddd}
+ {en_at+en_hold+4.3n} {0.14*vddd} {en_at+en_hold+4.5n} {0.10*vddd} {en_at+en_hold+4.7n} {0.06*vddd}
+ {en_at+en_hold+4.9n} {0.02*vddd} {en_at+en_hold+5.1n} 0 {en_at+en_hold+5.3n} 0
+ {en_at+en_hold+5.5n} 0 {en_at+en_hold+5.7n} 0 {en_at+en_hold+5.9n} 0)
Ren en_source en 1k
Rtmode0 tmode0 0 1k
Rtmode1 tmode1 0 1k
Ratb_sel atb_sel 0 1k
Rchop chop 0 1k

* CHARGE TOLERANCE
* With the routed netlists the run stopped at fast_hot on the edge at 14.5 us, where three level shifters
* and the bias generator switch at once, even with the step bounded to 0.1 ns there, and at slow_cold
* while the sequencer's rail came up after switch_on with no bound on the step. A tenth of the default
* charge tolerance carries every corner through both, and costs less than bounding the step at
* switch_on with trtol at 5 for the pwr edge (see the design failure notes).
.option chgtol=1e-15

* POWER CONTROL ON VDDD, SEQUENCER ON VDDD_SEQ
Xcontrol clk rst_n en seq_pwr seq_cf_vcm seq_cf_sum seq_track seq_inj seq_in_short seq_atb_out seq_atb_held
+ seq_swap seq_chop_en seq_track2 seq_sample seq_ready en_sync seq_clk seq_rst_n switch_on_b live pwr_l
+ cf_vcm_l cf_sum_l track_l inj_l in_short_l atb_out_l atb_held_l swap_l chop_l track2_l sample sample2 ready
+ vddd 0 khobridge_power_control_routed
Xswitch vddd vddd_seq switch_on_b 0 khobridge_logic_switch
Xseq seq_clk seq_rst_n en_sync tmode0 tmode1 atb_sel chop bias_good_l seq_pwr seq_cf_vcm seq_cf_sum seq_track
+ seq_inj seq_in_short seq_atb_out seq_atb_held seq_swap seq_chop_en seq_track2 seq_sample seq_ready vddd_seq 0
+ khobridge_sequencer_routed

* KHOBRIDGE
Xdut vdda vddd 0 vin vin_n vcm vtest held held2 atb pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l bias_good_l khobridge

* LOADS
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p
Cadc held 0 1p
Cadc2 held2 0 1p
Csample sample 0 1p
Csample2 sample2 0 1p
Cready ready 0 1p

.control
set num_threads=1
set t_up = 5u
let t_en = en_at
set t_en = $&t_en
save i(vdda) i(vddd) v(vdda) v(vddd) v(vddd_seq) v(switch_on_b) v(live) v(bias_good_l)
save v(xdut.pwr) v(xdut.cf_vcm) v(xdut.cf_sum) v(xdut.track) v(xdut.inj) v(xdut.in_short) v(xdut.atb_out)
save v(xdut.atb_held) v(xdut.pwr_b) v(xdut.cf_vcm_b) v(xdut.cf_sum_b) v(xdut.track_b) v(xdut.inj_b)
save v(xdut.in_short_b) v(xdut.atb_out_b) v(xdut.atb_held_b)
save v(xdut.swap) v(xdut.chop) v(xdut.track2) v(xdut.swap_b) v(xdut.chop_b) v(xdut.track2_b)

* Every clock edge costs seconds of CPU, so the run holds en for 7 us only and keeps each sleep window to
* two cycles. en_sync rises 1.2 us after en, switch_on a cycle later, live a cycle after that and pwr
* 4.2 us after en. en_sync falls 1.2 us after en falls, live a cycle later and switch_on a cycle after live.
* Sleep is judged at 3.6 V and active current at 3.3 V only, while the wake-up, rail and power-up rows
* hold at every corner, so a run below 3.45 V stops after the active window, once the rail has seen
* five awake clock edges, and only the 3.6 V run goes on through the second sleep window.
let stop = en_at + en_hold + 8.7u
let measure_sleep = 1
let measure_active = 1
if supply_v < 3.45
  let stop = en_at + 8.7u
  let measure_sleep = 0
end
if supply_v < 3.15
  let measure_active = 0
end
tran 10n $&stop
let supply = -i(vdda) - i(vddd)

* SLEEP, BEFORE THE FIRST WAKE-UP AND AFTER ONE
* Two whole clock cycles each, with the clock running and en low: supplies up at 5 us, and the rail off
* for three cycles after switch_on falls.
if measure_sleep
  let first_from = en_at - 2u
  meas tran sleep_first avg supply from=$&first_from to=$&en_at
  let after_from = en_at + en_hold + 6.2u
  let after_to = en_at + en_hold + 8.2u
  meas tran sleep_after avg supply from=$&after_from to=$&after_to
  let sleep_ua = sleep_first*1e6
  echo "sleep_ua = $&sleep_ua"
  let sleep_ua = sleep_after*1e6
  echo "sleep_ua = $&sleep_ua"
end

* SWITCHED RAIL
* Rise from switch_on_b falling through half of vddd to vddd_seq at 0.95 of vddd, and the lowest vddd_seq
* over the awake clock edges, from live rising until half a cycle before live falls or the run ends.
let vddd_final = v(vddd)[length(v(vddd))-1]
let half_vddd = vddd_final/2
let rail_good = 0.95*vddd_final
let switch_at = -1
let rail_at = -1
let live_at = -1
let watch_from = en_at - 0.3u
let switch_earliest = en_at + 1.7u
meas tran switch_at when v(switch_on_b)=$&half_vddd fall=1 from=$&watch_from
meas tran rail_at when v(vddd_seq)=$&rail_good rise=1 from=$&watch_from
meas tran live_at when v(live)=$&half_vddd rise=1 from=$&watch_from
if (switch_at lt switch_earliest) | (rail_at lt switch_at) | (live_at lt switch_at)
  echo "power: switch_on, the rail or live did not rise after en"
  quit 1
end
let rail_up_us = (rail_at - switch_at)*1e6
echo "rail_up_us = $&rail_up_us"
let awake_to = en_at + en_hold + 1.7u
if awake_to gt stop
  let awake_to = stop
end
let awake = (time ge live_at) & (time le awake_to)
let rail_min_ratio = vecmin(v(vddd_seq)/vddd_final*awake + 10*(1 - awake))
echo "rail_min_ratio = $&rail_min_ratio"

* WAKE-UP TO PWR
let half = v(vdda)[length(v(vdda))-1]/2
let pwr_at = -1
meas tran pwr_at when v(xdut.pwr)=$&half rise=1
let pwr_latest = en_at + 6u
if (pwr_at lt en_at) | (pwr_at gt pwr_latest)
  echo "power: pwr did not rise within six cycles of en"
  quit 1
end
let pwr_us = (pwr_at - en_at)*1e6
echo "pwr_us = $&pwr_us"

* ACTIVE
* Two whole cycles in PRECHARGE, from about 2 us after pwr rises, once the pre-charge loop has settled.
* No block changes its bias between the awake states (the switches draw no static current), so PRECHARGE
* draws what SETTLE and HOLD draw, apart from the clocked logic, which runs its counter in each of them.
if measure_active
  let active_from = en_at + 6.45u
  let active_to = en_at + 8.45u
  meas tran active_a avg supply from=$&active_from to=$&active_to
  let active_ua = active_a*1e6
  echo "active_ua = $&active_ua"
end

source $ROOT/benches/shifter_sleep.inc
.endc
.end
