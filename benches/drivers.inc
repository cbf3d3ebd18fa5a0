* the routed logic drives every request pin with an sg13g2_buf_2 (flow/config.mk); its output
* stage, the same two devices as sg13g2_inv_2, drives each request from ctl_NAME_a, which the
* including deck drives inverted with 100 ps edges in place of the buffer's first stage
xctl_track track_req ctl_track_a dvdd 0 sg13g2_inv_2
xctl_ch_cm ch_cm_req ctl_ch_cm_a dvdd 0 sg13g2_inv_2
xctl_ch_out ch_out_req ctl_ch_out_a dvdd 0 sg13g2_inv_2
xctl_ch_sum ch_sum_req ctl_ch_sum_a dvdd 0 sg13g2_inv_2
xctl_c1_out c1_out_req ctl_c1_out_a dvdd 0 sg13g2_inv_2
xctl_c1_cm c1_cm_req ctl_c1_cm_a dvdd 0 sg13g2_inv_2
xctl_c1_sum c1_sum_req ctl_c1_sum_a dvdd 0 sg13g2_inv_2
xctl_c1_refp c1_refp_req ctl_c1_refp_a dvdd 0 sg13g2_inv_2
xctl_c1_refn c1_refn_req ctl_c1_refn_a dvdd 0 sg13g2_inv_2
xctl_c1_refcm c1_refcm_req ctl_c1_refcm_a dvdd 0 sg13g2_inv_2
xctl_c2_sum c2_sum_req ctl_c2_sum_a dvdd 0 sg13g2_inv_2
xctl_c2_out c2_out_req ctl_c2_out_a dvdd 0 sg13g2_inv_2
xctl_c2_cm c2_cm_req ctl_c2_cm_a dvdd 0 sg13g2_inv_2
xctl_idle idle_req ctl_idle_a dvdd 0 sg13g2_inv_2
xctl_az az_req ctl_az_a dvdd 0 sg13g2_inv_2
xctl_refresh refresh_req ctl_refresh_a dvdd 0 sg13g2_inv_2
xctl_sense sense_req ctl_sense_a dvdd 0 sg13g2_inv_2
xctl_strobe strobe_req ctl_strobe_a dvdd 0 sg13g2_inv_2
