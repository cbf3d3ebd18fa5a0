* conversion logic
.param ctl_threshold={dvdd/2}

actl_in [clk rst_n en cmp_hi cmp_lo] [ctl_clk ctl_rst_n ctl_en ctl_cmp_hi ctl_cmp_lo] ctl_adc
.model ctl_adc adc_bridge in_low={ctl_threshold} in_high={ctl_threshold} rise_delay=10p fall_delay=10p

actl [ctl_clk ctl_rst_n ctl_en ctl_cmp_hi ctl_cmp_lo]
+ [ctl_track ctl_ch_cm ctl_ch_out ctl_ch_sum ctl_c1_out ctl_c1_cm ctl_c1_sum ctl_c1_refp ctl_c1_refn
+ ctl_c1_refcm ctl_c2_sum ctl_c2_out ctl_c2_cm ctl_idle ctl_az ctl_refresh ctl_sense ctl_strobe
+ ctl_code9 ctl_code8 ctl_code7 ctl_code6 ctl_code5 ctl_code4 ctl_code3 ctl_code2 ctl_code1 ctl_code0 ctl_valid]
+ ctl_logic
* requests leave the logic 1.3 ns after the clock, so that they reach the phase generator about
* 1.5 ns after the clk pin through the buffers below, the request budget of the routed logic
.model ctl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/snocycle_control.vvp"] delay=1.3n

actl_out [ctl_track ctl_ch_cm ctl_ch_out ctl_ch_sum ctl_c1_out ctl_c1_cm ctl_c1_sum ctl_c1_refp ctl_c1_refn
+ ctl_c1_refcm ctl_c2_sum ctl_c2_out ctl_c2_cm ctl_idle ctl_az ctl_refresh ctl_sense ctl_strobe]
+ [ctl_track_a ctl_ch_cm_a ctl_ch_out_a ctl_ch_sum_a ctl_c1_out_a ctl_c1_cm_a ctl_c1_sum_a ctl_c1_refp_a
+ ctl_c1_refn_a ctl_c1_refcm_a ctl_c2_sum_a ctl_c2_out_a ctl_c2_cm_a ctl_idle_a ctl_az_a ctl_refresh_a ctl_sense_a
+ ctl_strobe_a] ctl_dac
actl_code [ctl_code9 ctl_code8 ctl_code7 ctl_code6 ctl_code5 ctl_code4 ctl_code3 ctl_code2 ctl_code1 ctl_code0
+ ctl_valid] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] ctl_dac
.model ctl_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p

* request buffers
xctl_track track_req ctl_track_a dvdd 0 sg13g2_buf_2
xctl_ch_cm ch_cm_req ctl_ch_cm_a dvdd 0 sg13g2_buf_2
xctl_ch_out ch_out_req ctl_ch_out_a dvdd 0 sg13g2_buf_2
xctl_ch_sum ch_sum_req ctl_ch_sum_a dvdd 0 sg13g2_buf_2
xctl_c1_out c1_out_req ctl_c1_out_a dvdd 0 sg13g2_buf_2
xctl_c1_cm c1_cm_req ctl_c1_cm_a dvdd 0 sg13g2_buf_2
xctl_c1_sum c1_sum_req ctl_c1_sum_a dvdd 0 sg13g2_buf_2
xctl_c1_refp c1_refp_req ctl_c1_refp_a dvdd 0 sg13g2_buf_2
xctl_c1_refn c1_refn_req ctl_c1_refn_a dvdd 0 sg13g2_buf_2
xctl_c1_refcm c1_refcm_req ctl_c1_refcm_a dvdd 0 sg13g2_buf_2
xctl_c2_sum c2_sum_req ctl_c2_sum_a dvdd 0 sg13g2_buf_2
xctl_c2_out c2_out_req ctl_c2_out_a dvdd 0 sg13g2_buf_2
xctl_c2_cm c2_cm_req ctl_c2_cm_a dvdd 0 sg13g2_buf_2
xctl_idle idle_req ctl_idle_a dvdd 0 sg13g2_buf_2
xctl_az az_req ctl_az_a dvdd 0 sg13g2_buf_2
xctl_refresh refresh_req ctl_refresh_a dvdd 0 sg13g2_buf_2
xctl_sense sense_req ctl_sense_a dvdd 0 sg13g2_buf_2
xctl_strobe strobe_req ctl_strobe_a dvdd 0 sg13g2_buf_2
