khobridge chain: two wake-ups at +100 mV and -100 mV with the sequencer in d_cosim
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp
.include $ROOT/benches/khobridge_sequencer_cosim.inc

* SUPPLIES FROM 0 V, VDDA FIRST
Vdda vdda 0 pwl(0 0 1u 0 3u {vdd})
Vddd vddd 0 pwl(0 0 4u 0 5u {vddd})

* COMMON MODE AND BRIDGE, UP WITH VDDA
Vcm vcm_source 0 pwl(0 0 1u 0 3u {vdd/2})
Rcm vcm_source vcm 100
Vbridge bridge 0 pwl(0 0 1u 0 3u {vdd/2+0.1} 130u {vdd/2+0.1} 131u {vdd/2-0.1})
Rbridge bridge vin 1k
* The bridge's second output is unused in the single-ended mode and sits at vcm.
Vbridge_n bridge_n 0 pwl(0 0 1u 0 3u {vdd/2})
Rbridge_n bridge_n vin_n 1k
Vtest vtest_source 0 pwl(0 0 1u 0 3u {vdd/2})
Rtest vtest_source vtest 1k

* CLOCK, AND PINS FROM THE CHIP WITH 5 NS EDGES
.include $ROOT/benches/cosim_clock.inc
Vrst rst_source 0 pwl(0 0 6u 0 6.005u {vddd})
Rrst rst_source rst_n 1k
* Each wake-up holds en for 110 us, past the 100 us wake-up bar, and the bridge moves between them.
Ven en_source 0 pwl(0 0 10u 0 10.005u {vddd} 120u {vddd} 120.005u 0 140u 0 140.005u {vddd} 250u {vddd} 250.005u 0)
Ren en_source en 1k
Rtmode0 tmode0 0 1k
Rtmode1 tmode1 0 1k
Ratb_sel atb_sel 0 1k
Rchop chop 0 1k

* SEQUENCER
Xseq clk rst_n en tmode0 tmode1 atb_sel chop bias_good_l pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l sample sample2 ready vddd 0 khobridge_sequencer_cosim

* KHOBRIDGE
Xdut vdda vddd 0 vin vin_n vcm vtest held held2 atb pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l bias_good_l khobridge

* TEST BUS: 5 PF ON CHIP, PAD AND TESTER
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p

* ADC: SAMPLING SWITCH ON SAMPLE, 1 PF RESET TO THE OPPOSITE FULL SCALE WHILE OPEN
Sadc held adc sample 0 adc_switch
Cadc adc 0 1p
Sreset adc adc_reset 0 sample adc_reset_switch
Vadc_reset adc_reset_source 0 pwl(0 {vdd/2+1} 130u {vdd/2+1} 131u {vdd/2-1})
Radc_reset adc_reset_source adc_reset 100
.model adc_switch sw vt={vddd/2} vh=0.05 ron=200 roff=1e12
.model adc_reset_switch sw vt={-vddd/2} vh=0.05 ron=200 roff=1e12

* CHARGE TOLERANCE
* With the chopper and the park plate buffer in place the wake-up stopped with a timestep too small at
* the pwr edge, where the bias, the op-amp and several shifters switch at once. A tenth of the default
* charge tolerance carries it through, as in the power bench.
.option chgtol=1e-15

.control
set num_threads=1
set t_up = 5u
set t_en = 10u
save v(en) v(sample) v(ready) v(held) v(xdut.out) v(xdut.bias_good) v(vdda) v(bias_good_l)
save v(xdut.pwr) v(xdut.cf_vcm) v(xdut.cf_sum) v(xdut.track) v(xdut.inj) v(xdut.in_short) v(xdut.atb_out)
save v(xdut.atb_held) v(xdut.pwr_b) v(xdut.cf_vcm_b) v(xdut.cf_sum_b) v(xdut.track_b) v(xdut.inj_b)
save v(xdut.in_short_b) v(xdut.atb_out_b) v(xdut.atb_held_b) v(xdut.swap) v(xdut.chop) v(xdut.track2)
save v(xdut.swap_b) v(xdut.chop_b) v(xdut.track2_b)
tran 100n 260u
wrdata chain.txt v(en) v(sample) v(ready) v(held) v(xdut.out)
source $ROOT/benches/shifter_sleep.inc
.endc
.end
