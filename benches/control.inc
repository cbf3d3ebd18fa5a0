* conversion logic
.param ctl_threshold={dvdd/2}

actl_in [clk rst_n en pd rail cmp_hi cmp_lo] [ctl_clk ctl_rst_n ctl_en ctl_pd ctl_rail ctl_cmp_hi ctl_cmp_lo] ctl_adc
.model ctl_adc adc_bridge in_low={ctl_threshold} in_high={ctl_threshold} rise_delay=10p fall_delay=10p

actl [ctl_clk ctl_rst_n ctl_en ctl_pd ctl_rail ctl_cmp_hi ctl_cmp_lo]
+ [ctl_track ctl_ch_cm ctl_ch_out ctl_ch_sum ctl_c1_out ctl_c1_cm ctl_c1_sum ctl_c1_refp ctl_c1_refn
+ ctl_c1_refcm ctl_c2_sum ctl_c2_out ctl_c2_cm ctl_idle ctl_az ctl_refresh ctl_sense ctl_strobe ctl_rail_sel
+ ctl_code9 ctl_code8 ctl_code7 ctl_code6 ctl_code5 ctl_code4 ctl_code3 ctl_code2 ctl_code1 ctl_code0 ctl_valid]
+ ctl_logic
* requests leave the logic 1.41 ns after the clock, so that they reach the phase generator about
* 1.5 ns after the clk pin through the drivers below, the request budget of the routed logic
.model ctl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/snocycle_control.vvp"] delay=1.41n

* the routed logic drives every request pin with an sg13g2_buf_2 (flow/config.mk); its output
* stage, the same two devices as sg13g2_inv_2, drives each request here, and an inverting bridge
* with 100 ps edges stands in for the buffer's first stage, which drives only that stage's gates
actl_out [ctl_track ctl_ch_cm ctl_ch_out ctl_ch_sum ctl_c1_out ctl_c1_cm ctl_c1_sum ctl_c1_refp ctl_c1_refn
+ ctl_c1_refcm ctl_c2_sum ctl_c2_out ctl_c2_cm ctl_idle ctl_az ctl_refresh ctl_sense ctl_strobe]
+ [ctl_track_a ctl_ch_cm_a ctl_ch_out_a ctl_ch_sum_a ctl_c1_out_a ctl_c1_cm_a ctl_c1_sum_a ctl_c1_refp_a
+ ctl_c1_refn_a ctl_c1_refcm_a ctl_c2_sum_a ctl_c2_out_a ctl_c2_cm_a ctl_idle_a ctl_az_a ctl_refresh_a ctl_sense_a
+ ctl_strobe_a] ctl_dac_inverting
.model ctl_dac_inverting dac_bridge out_low={dvdd} out_high=0 out_undef={dvdd/2} t_rise=100p t_fall=100p
actl_code [ctl_code9 ctl_code8 ctl_code7 ctl_code6 ctl_code5 ctl_code4 ctl_code3 ctl_code2 ctl_code1 ctl_code0
+ ctl_valid] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] ctl_dac
.model ctl_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p
actl_rail [ctl_rail_sel] [rail_sel] ctl_dac

* request drivers
.include $ROOT/benches/drivers.inc
