.include level_shifter.sp

.subckt early_channel req on on_b avdd dvdd vss
xls req hv hv_b up hv avdd dvdd vss level_shifter
rup up hv vss rhigh w=0.5u l=42u ; 120 k with the node's 15 fF delays turn-on by the non-overlap time
xnb on_b hv vss vss sg13_hv_nmos w=2u l=0.45u ; 60 fF and the second stage in about 0.2 ns
xpb on_b hv avdd avdd sg13_hv_pmos w=4u l=0.4u ; matches xnb
xnd on on_b vss vss sg13_hv_nmos w=1.5u l=0.45u ; 60 fF in about 0.2 ns
xpd on on_b avdd avdd sg13_hv_pmos w=4u l=0.4u ; turn-on edge, wider than xnd
cw_hv hv vss 2f ; wire load
.ends

.subckt normal_channel req on on_b avdd dvdd vss
xls req hv hv_b up down avdd dvdd vss level_shifter
rup up hv vss rhigh w=0.5u l=42u ; as in early_channel
rdown down hv vss rhigh w=0.5u l=13u ; 39 k holds turn-off until the early groups are open
xnb on_b hv vss vss sg13_hv_nmos w=2u l=0.45u ; 60 fF and the second stage in about 0.2 ns
xpb on_b hv avdd avdd sg13_hv_pmos w=4u l=0.4u ; matches xnb
xnd on on_b vss vss sg13_hv_nmos w=1.5u l=0.45u ; 60 fF in about 0.2 ns
xpd on on_b avdd avdd sg13_hv_pmos w=4u l=0.4u ; turn-on edge, wider than xnd
cw_hv hv vss 2f ; wire load
.ends

.subckt phase_generator clk
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req refresh_req sense_req strobe_req slow_req
+ track track_b ch_cm ch_cm_b ch_out ch_out_b ch_sum ch_sum_b c1_out c1_out_b c1_cm c1_cm_b
+ c1_sum c1_sum_b c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_sum_b
+ c2_out c2_out_b c2_cm c2_cm_b idle idle_b refresh refresh_b sense sense_b strobe strobe_b
+ slow slow_b avdd dvdd vss

* early groups
xch_cm ch_cm_req ch_cm ch_cm_b avdd dvdd vss early_channel
xch_sum ch_sum_req ch_sum ch_sum_b avdd dvdd vss early_channel
xc1_cm c1_cm_req c1_cm c1_cm_b avdd dvdd vss early_channel
xc1_sum c1_sum_req c1_sum c1_sum_b avdd dvdd vss early_channel
xc2_sum c2_sum_req c2_sum c2_sum_b avdd dvdd vss early_channel
xidle idle_req idle idle_b avdd dvdd vss early_channel

* normal groups
xtrack track_req track track_b avdd dvdd vss normal_channel
xch_out ch_out_req ch_out ch_out_b avdd dvdd vss normal_channel
xc1_out c1_out_req c1_out c1_out_b avdd dvdd vss normal_channel
xc1_refp c1_refp_req c1_refp c1_refp_b avdd dvdd vss normal_channel
xc1_refn c1_refn_req c1_refn c1_refn_b avdd dvdd vss normal_channel
xc1_refcm c1_refcm_req c1_refcm c1_refcm_b avdd dvdd vss normal_channel
xc2_out c2_out_req c2_out c2_out_b avdd dvdd vss normal_channel
xc2_cm c2_cm_req c2_cm c2_cm_b avdd dvdd vss normal_channel
xrefresh refresh_req refresh refresh_b avdd dvdd vss normal_channel
xsense sense_req sense sense_b avdd dvdd vss normal_channel

* strobe in the low half of clk
* clk_low must fall before strobe_hv rises at the start of P4, so strobe_hv is the slow node of its shifter
xls_clk clk clk_hv clk_low clk_hv clk_hv avdd dvdd vss level_shifter
xls_strobe strobe_req strobe_hv strobe_hv_b strobe_hv strobe_hv avdd dvdd vss level_shifter
xsn1 strobe_b strobe_hv strobe_mid vss sg13_hv_nmos w=2u l=0.45u ; series pair pulls 60 fF down in about 0.3 ns
xsn2 strobe_mid clk_low vss vss sg13_hv_nmos w=2u l=0.45u ; same as xsn1
xsp1 strobe_b strobe_hv avdd avdd sg13_hv_pmos w=1u l=0.4u ; strobe_b rises at clk rise, no hurry
xsp2 strobe_b clk_low avdd avdd sg13_hv_pmos w=1u l=0.4u ; same as xsp1
xsni strobe strobe_b vss vss sg13_hv_nmos w=1u l=0.45u ; 60 fF gate load in about 0.2 ns
xspi strobe strobe_b avdd avdd sg13_hv_pmos w=2u l=0.4u ; matches xsni
cw_clk clk_low vss 2f ; wire load
cw_strobe strobe_hv vss 2f ; wire load

* slow is static
xls_slow slow_req slow slow_b slow slow avdd dvdd vss level_shifter
.ends
