khobridge supply current asleep with the clock running, then awake, with the sequencer on the kit's cells
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp
.include $ROOT/build/seq/khobridge_sequencer_gates.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* COMMON MODE, BRIDGE AND TEST VOLTAGE
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 100
Vbridge bridge 0 {vdd/2+0.1}
Rbridge bridge vin 1k
Vtest vtest_source 0 {vdd/2}
Rtest vtest_source vtest 1k

* CLOCK AND PINS FROM THE CHIP, 5 NS EDGES
* The clock comes through 1 kohm: behind 100 ohm the kit's cells stopped ngspice with a timestep too small.
Vclk clk_source 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 1u 0 1.005u {vddd})
Rrst rst_source rst_n 1k
Ven en_source 0 pwl(0 0 5.3u 0 5.305u {vddd})
Ren en_source en 1k
Rtmode0 tmode0 0 1k
Rtmode1 tmode1 0 1k
Ratb_sel atb_sel 0 1k

* SEQUENCER GATES AND KHOBRIDGE
Xseq clk rst_n en tmode0 tmode1 atb_sel bias_good_l pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l sample ready vddd 0 khobridge_sequencer_gates
Xdut vdda vddd 0 vin vcm vtest held atb pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l atb_out_l
+ atb_held_l bias_good_l khobridge

* LOADS
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p
Cadc held 0 1p

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(xdut.pwr)
* The gate netlist costs seconds of CPU at every awake clock edge, so the run stops after the active
* window. Sleep: two whole clock cycles after reset, clock running, en low. Active: five whole cycles in
* PRECHARGE, about 5 us after pwr rises. No block changes its bias between the awake states (the
* switches draw no static current), so PRECHARGE draws what SETTLE and HOLD draw, apart from the
* clocked logic, which runs its counter in each of them.
tran 10n 17u
let supply = -i(vdda) - i(vddd)
let half = v(vdda)[0]/2
let pwr_at = -1
meas tran pwr_at when v(xdut.pwr)=$&half rise=1
meas tran sleep_a avg supply from=2.75u to=4.75u
meas tran active_a avg supply from=11.75u to=16.75u
let sleep_ua = sleep_a*1e6
let active_ua = active_a*1e6
echo "sleep_ua = $&sleep_ua"
* The active figure stands only if the shifted pwr rose within three cycles of en, before the window.
if (pwr_at gt 5.3u) & (pwr_at lt 8.3u)
  let pwr_us = (pwr_at - 5.3u)*1e6
  echo "pwr_us = $&pwr_us"
  echo "active_ua = $&active_ua"
else
  echo "power: pwr did not rise within three cycles of en, so no active figure"
end
.endc
.end
