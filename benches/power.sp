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
Vrst rst_source 0 pwl(0 0 2u 0 2.005u {vddd})
Rrst rst_source rst_n 1k
Ven en_source 0 pwl(0 0 20.3u 0 20.305u {vddd})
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
save i(vdda) i(vddd) v(ready)
tran 10n 76u
let supply = -i(vdda) - i(vddd)
meas tran sleep_a avg supply from=10u to=20u
meas tran active_a avg supply from=50u to=70u
meas tran ready_at when v(ready)=0.6 rise=1
let sleep_ua = sleep_a*1e6
let active_ua = active_a*1e6
let ready_us = (ready_at - 20.3u)*1e6
echo "ready_us = $&ready_us"
echo "sleep_ua = $&sleep_ua"
echo "active_ua = $&active_ua"
.endc
.end
