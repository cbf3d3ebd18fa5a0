.subckt snocycle avdd dvdd vss vinp vinn vrail vrefp vrefn vcm ibias clk slow_req pd rail_sel
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req
+ cmp_hi cmp_lo

* phases
xphase clk
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req slow_req pd
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm
+ c1_sum c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum
+ c2_out c2_out_b c2_cm c2_cm_b idle az refresh refresh_b sense sense_b strobe strobe_b
+ slow slow_b power_down power_down_b avdd dvdd vss phase_generator

* bias
xbias ibias slow slow_b power_down power_down_b vbn vbnc vbpc vbp vbcm avdd vss bias

* input select, sensor pins or the rail divider's tap against vcm
xrail vrail vinp vinn vcm inp inn rail_sel pd avdd dvdd vss rail_input

* residue loop
xloop inp inn vrefp vrefn vcm outp outn vbn vbnc vbpc vbp vbcm
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm c1_sum c1_refp c1_refp_b
+ c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_out c2_out_b c2_cm c2_cm_b idle az refresh refresh_b sense sense_b
+ avdd vss loop

* decisions
xthresholds vrefp vrefn taph tapl vss thresholds
xcmphi outp outn taph tapl strobe strobe_b cmp_hi avdd dvdd vss comparator
xcmplo outp outn tapl taph strobe strobe_b cmp_lo avdd dvdd vss comparator
cwstrobe strobe vss 30f ; strobe wire to both comparators, estimated

* wire loads, estimated
* switch gates, from the phase generator across both halves of switched_caps
cw_track track vss 20f
cw_track_b track_b vss 20f
cw_ch_cm ch_cm vss 20f
cw_ch_out ch_out vss 20f
cw_ch_out_b ch_out_b vss 20f
cw_ch_sum ch_sum vss 20f
cw_c1_out c1_out vss 20f
cw_c1_out_b c1_out_b vss 20f
cw_c1_cm c1_cm vss 20f
cw_c1_sum c1_sum vss 20f
cw_c1_refp c1_refp vss 20f
cw_c1_refp_b c1_refp_b vss 20f
cw_c1_refn c1_refn vss 20f
cw_c1_refn_b c1_refn_b vss 20f
cw_c1_refcm c1_refcm vss 20f
cw_c1_refcm_b c1_refcm_b vss 20f
cw_c2_sum c2_sum vss 20f
cw_c2_out c2_out vss 20f
cw_c2_out_b c2_out_b vss 20f
cw_c2_cm c2_cm vss 20f
cw_c2_cm_b c2_cm_b vss 20f
cw_idle idle vss 20f
cw_az az vss 20f
cw_refresh refresh vss 20f
cw_refresh_b refresh_b vss 20f
cw_sense sense vss 20f
cw_sense_b sense_b vss 20f
* bias levels and the slow select, bias to loop
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_vbpc vbpc vss 10f
cw_vbp vbp vss 10f
cw_vbcm vbcm vss 10f
cw_slow slow vss 10f
cw_slow_b slow_b vss 10f
* selector to both halves of switched_caps
cw_inp inp vss 20f
cw_inn inn vss 20f
* outputs to both comparators
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends
