khobridge test modes on transistors: step and input short, and vtest moving in a normal wake-up
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp
.include $ROOT/benches/khobridge_sequencer_cosim.inc

* SUPPLIES FROM 0 V, VDDD FIRST
Vddd vddd 0 pwl(0 0 1u 0 2u {vddd})
Vdda vdda 0 pwl(0 0 3u 0 5u {vdd})

* COMMON MODE, BRIDGE AND TESTER, UP WITH VDDA
Vcm vcm_source 0 pwl(0 0 3u 0 5u {vdd/2})
Rcm vcm_source vcm 100
Vbridge bridge 0 pwl(0 0 3u 0 5u {vdd/2+0.1} 365u {vdd/2+0.1} 366u {vdd/2-0.1})
Rbridge bridge vin 1k
* The bridge's second output is unused in the single-ended mode and sits at vcm.
Vbridge_n bridge_n 0 pwl(0 0 3u 0 5u {vdd/2})
Rbridge_n bridge_n vin_n 1k
Vtest vtest_source 0 pwl(0 0 3u 0 5u {vdd/2+0.5} 145u {vdd/2+0.5} 146u {vdd/2-0.5} 180u {vdd/2-0.5} 181u {vdd/2+0.5})
Rtest vtest_source vtest 1k

* CLOCK, AND PINS WITH 5 NS EDGES
.include $ROOT/benches/cosim_clock.inc
Vrst rst_source 0 pwl(0 0 3u 0 3.005u {vddd})
Rrst rst_source rst_n 1k

* WAKE-UPS: NORMAL, NORMAL WITH VTEST MOVING IN SETTLE, STEP, SHORT AT +100 MV, SHORT AT -100 MV
Ven en_source 0 pwl(0 0 10u 0 10.005u {vddd} 85u {vddd} 85.005u 0 100u 0 100.005u {vddd}
+ 175u {vddd} 175.005u 0 190u 0 190.005u {vddd} 265u {vddd} 265.005u 0 280u 0 280.005u {vddd}
+ 355u {vddd} 355.005u 0 370u 0 370.005u {vddd} 445u {vddd} 445.005u 0)
Ren en_source en 1k

* TMODE 00, 10 FROM 180 US, 01 FROM 270 US, CHANGED ONLY IN SLEEP; ATB_SEL 1 IN STEP
Vtmode0 tmode0_source 0 pwl(0 0 270u 0 270.005u {vddd})
Rtmode0 tmode0_source tmode0 1k
Vtmode1 tmode1_source 0 pwl(0 0 180u 0 180.005u {vddd} 270u {vddd} 270.005u 0)
Rtmode1 tmode1_source tmode1 1k
Vatb_sel atb_sel_source 0 pwl(0 0 180u 0 180.005u {vddd} 270u {vddd} 270.005u 0)
Ratb_sel atb_sel_source atb_sel 1k
Rchop chop 0 1k

* SEQUENCER AND KHOBRIDGE
Xseq clk rst_n en tmode0 tmode1 atb_sel chop bias_good_l pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l sample sample2 ready vddd 0 khobridge_sequencer_cosim
Xdut vdda vddd 0 vin vin_n vcm vtest held held2 atb pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l bias_good_l khobridge

* TEST BUS AND ADC
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p
Sadc held adc sample 0 adc_switch
Cadc adc 0 1p
.model adc_switch sw vt={vddd/2} vh=0.05 ron=200 roff=1e12

* CHARGE TOLERANCE
* With the chopper and the park plate buffer in place the wake-up stopped with a timestep too small at
* the pwr edge, where the bias, the op-amp and several shifters switch at once. A tenth of the default
* charge tolerance carries it through, as in the power bench.
.option chgtol=1e-15

.control
set num_threads=1
set t_up = 5u
set t_en = 10u
save v(held) v(atb) v(xdut.out) v(vdda) v(bias_good_l)
save v(xdut.pwr) v(xdut.cf_vcm) v(xdut.cf_sum) v(xdut.track) v(xdut.inj) v(xdut.in_short) v(xdut.atb_out)
save v(xdut.atb_held) v(xdut.pwr_b) v(xdut.cf_vcm_b) v(xdut.cf_sum_b) v(xdut.track_b) v(xdut.inj_b)
save v(xdut.in_short_b) v(xdut.atb_out_b) v(xdut.atb_held_b) v(xdut.swap) v(xdut.chop) v(xdut.track2)
save v(xdut.swap_b) v(xdut.chop_b) v(xdut.track2_b)
tran 100n 450u
source $ROOT/benches/shifter_sleep.inc
meas tran normal find v(held) at=84u
meas tran moved find v(held) at=174u
meas tran step find v(held) at=264u
meas tran step_atb find v(atb) at=264u
meas tran short_plus find v(held) at=354u
meas tran short_plus_atb find v(atb) at=354u
meas tran short_plus_out find v(xdut.out) at=354u
meas tran short_minus find v(held) at=444u
* meas keeps seven significant digits, so each difference below resolves 0.1 uV on a 1.6 V node
let tm_vtest_coupling_mv = (moved - normal)*1e3
let tm_step_mv = (step - normal)*1e3
let tm_step_atb_error_mv = (step_atb - step)*1e3
let tm_short_atb_error_mv = (short_plus_atb - short_plus_out)*1e3
let tm_short_rejection_db = 20*log10(abs(short_plus - short_minus)/(10*0.2))
echo "tm_vtest_coupling_mv = $&tm_vtest_coupling_mv"
echo "tm_step_mv = $&tm_step_mv"
echo "tm_step_atb_error_mv = $&tm_step_atb_error_mv"
echo "tm_short_atb_error_mv = $&tm_short_atb_error_mv"
echo "tm_short_rejection_db = $&tm_short_rejection_db"
.endc
.end
