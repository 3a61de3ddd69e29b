khobridge test modes in the differential mode on transistors: step at vd = 0, and short at vd = +90 mV and -90 mV
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp
.include $ROOT/benches/khobridge_sequencer_cosim.inc

* SUPPLIES FROM 0 V, VDDD FIRST
Vddd vddd 0 pwl(0 0 1u 0 2u {vddd})
Vdda vdda 0 pwl(0 0 3u 0 5u {vdd})

* COMMON MODE, BRIDGE AND TESTER, UP WITH VDDA
* The bridge's common mode sits 30 mV above vcm; vd is 0 for the step, then +90 mV and -90 mV.
.param common = {vdd/2+0.03}
Vcm vcm_source 0 pwl(0 0 3u 0 5u {vdd/2})
Rcm vcm_source vcm 100
Vbridge bridge 0 pwl(0 0 3u 0 5u {common} 130u {common} 131u {common+0.045} 250u {common+0.045} 251u {common-0.045})
Rbridge bridge vin 1k
Vbridge_n bridge_n 0 pwl(0 0 3u 0 5u {common} 130u {common} 131u {common-0.045} 250u {common-0.045} 251u {common+0.045})
Rbridge_n bridge_n vin_n 1k
Vtest vtest_source 0 pwl(0 0 3u 0 5u {vdd/2+0.5})
Rtest vtest_source vtest 1k

* CLOCK AND PINS, 5 NS EDGES
Vclk clk_source 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 3u 0 3.005u {vddd})
Rrst rst_source rst_n 1k

* WAKE-UPS: STEP, SHORT AT +90 MV, SHORT AT -90 MV
* Step mode's phase B hold edge comes 8 cycles later, about 103.5 us after en.
Ven en_source 0 pwl(0 0 10u 0 10.005u {vddd} 125u {vddd} 125.005u 0 140u 0 140.005u {vddd}
+ 245u {vddd} 245.005u 0 260u 0 260.005u {vddd} 365u {vddd} 365.005u 0)
Ren en_source en 1k

* TMODE 10, THEN 01 FROM 130 US, CHANGED ONLY IN SLEEP; CHOP HIGH THROUGHOUT
Vtmode0 tmode0_source 0 pwl(0 0 130u 0 130.005u {vddd})
Rtmode0 tmode0_source tmode0 1k
Vtmode1 tmode1_source 0 pwl(0 {vddd} 130u {vddd} 130.005u 0)
Rtmode1 tmode1_source tmode1 1k
Ratb_sel atb_sel 0 1k
Vchop chop_source 0 pwl(0 0 1u 0 2u {vddd})
Rchop chop_source chop 1k

* SEQUENCER AND KHOBRIDGE
Xseq clk rst_n en tmode0 tmode1 atb_sel chop bias_good_l pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l sample sample2 ready vddd 0 khobridge_sequencer_cosim
Xdut vdda vddd 0 vin vin_n vcm vtest held held2 atb pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l bias_good_l khobridge

* TEST BUS AND THE ADC'S TWO CAPACITORS, EACH KEEPING WHAT IT CAPTURED UNTIL EN FALLS
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p
Sadc held adc sample 0 adc_switch
Cadc adc 0 1p
Sreset adc adc_reset 0 en adc_reset_switch
Sadc2 held2 adc2 sample2 0 adc_switch
Cadc2 adc2 0 1p
Sreset2 adc2 adc_reset 0 en adc_reset_switch
Vadc_reset adc_reset_source 0 pwl(0 0 3u 0 5u {vdd/2})
Radc_reset adc_reset_source adc_reset 100
.model adc_switch sw vt={vddd/2} vh=0.05 ron=200 roff=1e12
.model adc_reset_switch sw vt={-vddd/2} vh=0.05 ron=200 roff=1e12

* CHARGE TOLERANCE
* With the chopper and the park plate buffer in place the wake-up stopped with a timestep too small at
* the pwr edge, where the bias, the op-amp, the buffer and several shifters switch at once. The second
* wake-up stopped there even at a tenth of the default charge tolerance, and a hundredth carries it through.
.option chgtol=1e-16

.control
set num_threads=1
save v(adc) v(adc2) v(ready) v(sample2)
tran 100n 370u
* each wake-up's difference, read once ready has risen and before en falls
let step_ready = -1
let short_plus_ready = -1
let short_minus_ready = -1
meas tran step_ready when v(ready)=0.6 rise=1
meas tran short_plus_ready when v(ready)=0.6 rise=2
meas tran short_minus_ready when v(ready)=0.6 rise=3
if (step_ready < 100u) | (step_ready > 122u) | (short_plus_ready > 242u) | (short_minus_ready > 362u)
  echo "test_modes_diff: ready did not rise in each wake-up before its read"
  quit 1
end
meas tran step_a find v(adc) at=123u
meas tran step_b find v(adc2) at=123u
meas tran short_plus_a find v(adc) at=243u
meas tran short_plus_b find v(adc2) at=243u
meas tran short_minus_a find v(adc) at=363u
meas tran short_minus_b find v(adc2) at=363u
let tm_step_diff_mv = (step_a - step_b)*1e3
let tm_short_rejection_diff_db = 20*log10(abs((short_plus_b - short_plus_a) - (short_minus_b - short_minus_a))/(21*0.18))
echo "tm_step_diff_mv = $&tm_step_diff_mv"
echo "tm_short_rejection_diff_db = $&tm_short_rejection_diff_db"
.endc
.end
