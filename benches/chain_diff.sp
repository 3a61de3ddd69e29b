khobridge differential chain: two chopped wake-ups at vd = +90 mV and -90 mV with the sequencer in d_cosim
.include $ROOT/cells/khobridge_filter.sp
.include $ROOT/cells/khobridge.sp
.include $ROOT/benches/khobridge_sequencer_cosim.inc

* SUPPLIES FROM 0 V, VDDA FIRST
Vdda vdda 0 pwl(0 0 1u 0 3u {vdd})
Vddd vddd 0 pwl(0 0 4u 0 5u {vddd})

* COMMON MODE AND BRIDGE, UP WITH VDDA
* The bridge's common mode sits 30 mV above vcm, and vd = vin - vin_n moves in the sleep between the
* two wake-ups.
.param common = {vdd/2+0.03}
Vcm vcm_source 0 pwl(0 0 1u 0 3u {vdd/2})
Rcm vcm_source vcm 100
Vbridge bridge 0 pwl(0 0 1u 0 3u {common+0.045} 135u {common+0.045} 136u {common-0.045})
Rbridge bridge vin 1k
Vbridge_n bridge_n 0 pwl(0 0 1u 0 3u {common-0.045} 135u {common-0.045} 136u {common+0.045})
Rbridge_n bridge_n vin_n 1k
Vtest vtest_source 0 pwl(0 0 1u 0 3u {vdd/2})
Rtest vtest_source vtest 1k

* CLOCK, AND PINS FROM THE CHIP WITH 5 NS EDGES
* Each wake-up holds en for 120 us, 24 us past the phase B hold edge, where out gives phase B its settled value.
.include $ROOT/benches/cosim_clock.inc
Vrst rst_source 0 pwl(0 0 6u 0 6.005u {vddd})
Rrst rst_source rst_n 1k
Ven en_source 0 pwl(0 0 10u 0 10.005u {vddd} 130u {vddd} 130.005u 0 140u 0 140.005u {vddd} 260u {vddd} 260.005u 0)
Ren en_source en 1k
Rtmode0 tmode0 0 1k
Rtmode1 tmode1 0 1k
Ratb_sel atb_sel 0 1k
Vchop chop_source 0 pwl(0 0 4u 0 5u {vddd})
Rchop chop_source chop 1k

* SEQUENCER AND KHOBRIDGE
Xseq clk rst_n en tmode0 tmode1 atb_sel chop bias_good_l pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l sample sample2 ready vddd 0 khobridge_sequencer_cosim
Xdut vdda vddd 0 vin vin_n vcm vtest held held2 atb pwr_l cf_vcm_l cf_sum_l track_l inj_l in_short_l
+ atb_out_l atb_held_l swap_l chop_l track2_l bias_good_l khobridge

* TEST BUS: 5 PF ON CHIP, PAD AND TESTER
Xatb_bus atb 0 cap_cmim w=57.7u l=57.7u
Catb_tester atb 0 22p

* ADC: A SAMPLING SWITCH AND 1 PF FOR EACH PHASE
* Each capacitor keeps what it captured at its own hold edge until en falls, and is reset to the opposite
* full scale while asleep.
Sadc held adc sample 0 adc_switch
Cadc adc 0 1p
Sreset adc adc_reset 0 en adc_reset_switch
Vadc_reset adc_reset_source 0 pwl(0 {vdd/2+1} 135u {vdd/2+1} 136u {vdd/2-1})
Radc_reset adc_reset_source adc_reset 100
Sadc2 held2 adc2 sample2 0 adc_switch
Cadc2 adc2 0 1p
Sreset2 adc2 adc2_reset 0 en adc_reset_switch
Vadc2_reset adc2_reset_source 0 pwl(0 {vdd/2-1} 135u {vdd/2-1} 136u {vdd/2+1})
Radc2_reset adc2_reset_source adc2_reset 100
.model adc_switch sw vt={vddd/2} vh=0.05 ron=200 roff=1e12
.model adc_reset_switch sw vt={-vddd/2} vh=0.05 ron=200 roff=1e12

* PHASE A REFERENCE
* A second core held in phase A with Cf on sum gives the value that held would settle to. Its own bridge
* moves to the second level right after the first wake-up's phase A hold edge, and each level is
* pre-charged for 9 us, so the reference has settled long before each phase A hold edge.
Vref_bridge ref_bridge 0 pwl(0 0 1u 0 3u {common+0.045} 70u {common+0.045} 71u {common-0.045})
Rref_bridge ref_bridge ref_vin 1k
Vref_bridge_n ref_bridge_n 0 pwl(0 0 1u 0 3u {common-0.045} 70u {common-0.045} 71u {common+0.045})
Rref_bridge_n ref_bridge_n ref_vin_n 1k
Eref_high ref_high 0 vdda 0 1
Vref_park ref_park_source 0 pwl(0 0 3u 0 3.005u 1 12u 1 12.005u 0 71u 0 71.005u 1 80u 1 80.005u 0)
Bref_cf_vcm ref_cf_vcm 0 v = v(ref_park_source)*v(vdda)
Bref_cf_vcm_b ref_cf_vcm_b 0 v = (1 - v(ref_park_source))*v(vdda)
Vref_settle ref_settle_source 0 pwl(0 0 13u 0 13.005u 1 70u 1 70.005u 0 81u 0 81.005u 1)
Bref_cf_sum ref_cf_sum 0 v = v(ref_settle_source)*v(vdda)
Bref_cf_sum_b ref_cf_sum_b 0 v = (1 - v(ref_settle_source))*v(vdda)
Xref_bias ref_ibias ref_bias_good ref_high 0 vdda 0 khobridge_bias
Xref_chop ref_vin ref_vin_n vcm ref_drive ref_ref 0 ref_high ref_high 0 0 ref_high vdda 0 khobridge_chopper
Xref_buffer ref_ref ref_park ref_park vcm ref_ibias ref_high 0 vdda 0 khobridge_ref_buffer
Xref_filter ref_drive ref_ref vcm vtest ref_out ref_out ref_park ref_ibias ref_high 0 ref_cf_vcm ref_cf_vcm_b
+ ref_cf_sum ref_cf_sum_b 0 ref_high 0 ref_high vdda 0 khobridge_filter

* CHARGE TOLERANCE
* With the chopper and the park plate buffer in place the wake-up stopped with a timestep too small at
* the pwr edge, where the bias, the op-amp, the buffer and several shifters switch at once. The second
* wake-up stopped there even at a tenth of the default charge tolerance, and a hundredth carries it through.
.option chgtol=1e-16

.control
set num_threads=1
set t_up = 5u
set t_en = 10u
save v(en) v(sample) v(sample2) v(ready) v(held) v(held2) v(adc) v(adc2) v(xdut.out) v(ref_out) v(vdda)
save v(bias_good_l) v(xdut.pwr) v(xdut.cf_vcm) v(xdut.cf_sum) v(xdut.track) v(xdut.inj) v(xdut.in_short)
save v(xdut.atb_out) v(xdut.atb_held) v(xdut.swap) v(xdut.chop) v(xdut.track2) v(xdut.pwr_b)
save v(xdut.cf_vcm_b) v(xdut.cf_sum_b) v(xdut.track_b) v(xdut.inj_b) v(xdut.in_short_b) v(xdut.atb_out_b)
save v(xdut.atb_held_b) v(xdut.swap_b) v(xdut.chop_b) v(xdut.track2_b)
tran 100n 265u
wrdata chain_diff.txt v(en) v(sample) v(sample2) v(ready) v(held) v(held2) v(adc) v(adc2) v(xdut.out) v(ref_out)
.endc
.end
