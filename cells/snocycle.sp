.subckt snocycle avdd dvdd vss vinp vinn vrefp vrefn vcm ibias clk slow_req pd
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

* residue loop
xloop vinp vinn vrefp vrefn vcm outp outn vbn vbnc vbpc vbp vbcm
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm c1_sum c1_refp c1_refp_b
+ c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_out c2_out_b c2_cm c2_cm_b idle az refresh refresh_b sense sense_b
+ avdd vss loop

* decisions
xthresholds vrefp vrefn taph tapl vss thresholds
xcmphi outp outn taph tapl strobe strobe_b cmp_hi avdd dvdd vss comparator
xcmplo outp outn tapl taph strobe strobe_b cmp_lo avdd dvdd vss comparator
cwstrobe strobe vss 30f ; strobe wire to both comparators, estimated
.ends
