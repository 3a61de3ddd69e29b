.subckt khobridge_sequencer_cosim clk rst_n en tmode0 tmode1 atb_sel chop bias_good pwr cf_vcm cf_sum track
+ inj in_short atb_out atb_held swap chop_en track2 sample sample2 ready vddd vss

* PINS IN
Ain [clk rst_n en tmode0 tmode1 atb_sel chop bias_good]
+ [d_clk d_rst_n d_en d_tmode0 d_tmode1 d_atb_sel d_chop d_bias_good] seq_threshold
.model seq_threshold adc_bridge in_low={vddd/2} in_high={vddd/2}

* POWER CONTROL AND SEQUENCER
* Both modules run as RTL in one Icarus instance, from the file that make seq-cosim builds. The
* switched rail is not modelled here. The first node of each list is the most significant bit of the
* module's vector.
Aseq [d_clk d_rst_n d_en d_tmode0 d_tmode1 d_atb_sel d_chop d_bias_good]
+ [d_pwr d_cf_vcm d_cf_sum d_track d_inj d_in_short d_atb_out d_atb_held d_swap d_chop_en d_track2
+ d_sample d_sample2 d_ready] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/khobridge_sequencer_cosim.vvp"]

* PINS OUT
* Kit buffers give the level shifters real edges and real drive.
Aout [d_pwr d_cf_vcm d_cf_sum d_track d_inj d_in_short d_atb_out d_atb_held d_swap d_chop_en d_track2
+ d_sample d_sample2 d_ready]
+ [l_pwr l_cf_vcm l_cf_sum l_track l_inj l_in_short l_atb_out l_atb_held l_swap l_chop_en l_track2
+ l_sample l_sample2 l_ready] seq_level
.model seq_level dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

Xbuf_pwr pwr l_pwr vddd vss sg13g2_buf_1
Xbuf_cf_vcm cf_vcm l_cf_vcm vddd vss sg13g2_buf_1
Xbuf_cf_sum cf_sum l_cf_sum vddd vss sg13g2_buf_1
Xbuf_track track l_track vddd vss sg13g2_buf_1
Xbuf_inj inj l_inj vddd vss sg13g2_buf_1
Xbuf_in_short in_short l_in_short vddd vss sg13g2_buf_1
Xbuf_atb_out atb_out l_atb_out vddd vss sg13g2_buf_1
Xbuf_atb_held atb_held l_atb_held vddd vss sg13g2_buf_1
Xbuf_swap swap l_swap vddd vss sg13g2_buf_1
Xbuf_chop_en chop_en l_chop_en vddd vss sg13g2_buf_1
Xbuf_track2 track2 l_track2 vddd vss sg13g2_buf_1
Xbuf_sample sample l_sample vddd vss sg13g2_buf_1
Xbuf_sample2 sample2 l_sample2 vddd vss sg13g2_buf_1
Xbuf_ready ready l_ready vddd vss sg13g2_buf_1
.ends khobridge_sequencer_cosim
