.include level_shifter.sp

.subckt early_channel req on avdd dvdd vss
xls req hv hv_b up hv avdd dvdd vss level_shifter
xrup up hv vss rppd w=0.5u l=194u ; about 100 k on the shifter node delays turn-on by the non-overlap time, rppd as it barely moves with temperature
xpb on_b hv avdd avdd sg13_hv_pmos w=6u l=0.4u ; three times xnb puts the threshold near half avdd, late in the rise of hv where the delay varies least over the corners
xnb on_b hv vss vss sg13_hv_nmos w=2u l=0.45u ; as xpb
xpd on on_b avdd avdd sg13_hv_pmos w=4u l=0.4u ; two 10u nmos gates and wire
xnd on on_b vss vss sg13_hv_nmos w=4u l=0.45u ; turn-off edge, where the early lead starts
cw_on_b on_b vss 5f ; wire, estimated
.ends

.subckt normal_channel req on on_b avdd dvdd vss
xls req hv hv_b up down avdd dvdd vss level_shifter
xrup up hv vss rppd w=0.5u l=146u ; 75 k, shorter than in early_channel for the heavier load on hv
xrdown down hv vss rppd w=0.5u l=46u ; 24 k holds turn-off until the early groups are open
xpb on_b hv avdd avdd sg13_hv_pmos w=8u l=0.4u ; two 30u pmos gates, turn-off edge
xnb on_b hv vss vss sg13_hv_nmos w=3u l=0.45u ; turn-on edge, threshold near half avdd with xpb
xpd on on_b avdd avdd sg13_hv_pmos w=6u l=0.4u ; two 10u nmos gates and wire, turn-on edge
xnd on on_b vss vss sg13_hv_nmos w=4u l=0.45u ; turn-off edge, the last gate to open
cw_on_b on_b vss 5f ; wire, estimated
.ends

.subckt cmfb_channel req on on_b avdd dvdd vss
xls req hv hv_b up down avdd dvdd vss level_shifter
xrup up hv vss rppd w=0.5u l=183u ; 94 k, longer than in normal_channel for the lighter load on hv, so both switch together
xrdown down hv vss rppd w=0.5u l=59u ; 30 k, as xrup
xpb on_b hv avdd avdd sg13_hv_pmos w=5u l=0.4u ; two 3u pmos gates and wire, turn-off edge
xnb on_b hv vss vss sg13_hv_nmos w=2u l=0.45u ; turn-on edge, threshold near half avdd with xpb
xpd on on_b avdd avdd sg13_hv_pmos w=4u l=0.4u ; four 1u nmos gates and wire, turn-on edge
xnd on on_b vss vss sg13_hv_nmos w=3u l=0.45u ; turn-off edge
cw_on_b on_b vss 5f ; wire, estimated
.ends

.subckt phase_generator clk
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req slow_req pd
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm
+ c1_sum c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum
+ c2_out c2_out_b c2_cm c2_cm_b idle az refresh refresh_b sense sense_b strobe strobe_b
+ slow slow_b power_down power_down_b avdd dvdd vss

* early groups
xch_cm ch_cm_req ch_cm avdd dvdd vss early_channel
xch_sum ch_sum_req ch_sum avdd dvdd vss early_channel
xc1_cm c1_cm_req c1_cm avdd dvdd vss early_channel
xc1_sum c1_sum_req c1_sum avdd dvdd vss early_channel
xc2_sum c2_sum_req c2_sum avdd dvdd vss early_channel
xidle idle_req idle avdd dvdd vss early_channel
xaz az_req az avdd dvdd vss early_channel

* normal groups
xtrack track_req track track_b avdd dvdd vss normal_channel
xch_out ch_out_req ch_out ch_out_b avdd dvdd vss normal_channel
xc1_out c1_out_req c1_out c1_out_b avdd dvdd vss normal_channel
xc1_refp c1_refp_req c1_refp c1_refp_b avdd dvdd vss normal_channel
xc1_refn c1_refn_req c1_refn c1_refn_b avdd dvdd vss normal_channel
xc1_refcm c1_refcm_req c1_refcm c1_refcm_b avdd dvdd vss normal_channel
xc2_out c2_out_req c2_out c2_out_b avdd dvdd vss normal_channel
xc2_cm c2_cm_req c2_cm c2_cm_b avdd dvdd vss normal_channel

* cmfb groups
xrefresh refresh_req refresh refresh_b avdd dvdd vss cmfb_channel
xsense sense_req sense sense_b avdd dvdd vss cmfb_channel

* strobe in the low half of clk
* strobe rises only while strobe_req is high and clk is low, and falls as soon as clk rises; the
* requests change only while clk is high, when strobe is already low, so strobe_req drives one
* gate and no current (a pass device from strobe_req to strobe held it low through xsclk)
xsclk strobe clk vss vss sg13_hv_nmos w=24u l=0.45u ; wide, since it conducts only near the top of the clock edge at -40 c
xsbreq strobe_b strobe_req strobe_mid vss sg13_hv_nmos w=4u l=0.45u ; series pair against the weak xsbkeep
xsbclk strobe_mid dvdd clk vss sg13_hv_nmos w=4u l=0.45u ; gate on dvdd, conducts only while clk is low
xsup strobe strobe_b avdd avdd sg13_hv_pmos w=0.5u l=0.4u ; two comparators, rise in about 0.5 ns
xsbkeep strobe_b strobe avdd avdd sg13_hv_pmos w=0.35u l=1u ; as xpkeep in the level shifter
cw_strobe_b strobe_b vss 5f ; wire, estimated
cw_strobe_mid strobe_mid vss 2f ; wire, estimated

* slow is static
xls_slow slow_req slow slow_b slow slow avdd dvdd vss level_shifter

* power-down is static too
xls_pd pd power_down power_down_b power_down power_down avdd dvdd vss level_shifter
.ends
