.subckt loop vinp vinn vrefp vrefn vcm outp outn vbn vbnc vbpc vbp vbcm
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm c1_sum c1_refp c1_refp_b
+ c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_out c2_out_b c2_cm c2_cm_b idle az refresh refresh_b sense sense_b
+ avdd vss
xota sump sumn azp azn outp outn cmc vbn vbnc vbpc vbp avdd vss ota
xcmfb outp outn cmc vcm vbcm refresh refresh_b sense sense_b avdd vss cmfb
xcaps vinp vinn vrefp vrefn vcm sump sumn outp outn azp azn
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm c1_sum c1_refp c1_refp_b
+ c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_out c2_out_b c2_cm c2_cm_b idle az
+ avdd vss switched_caps

* wire loads, estimated; ota, cmfb and switched_caps abut at the summing nodes and outputs
cwcmc cmc vss 10f
cwsump sump vss 5f
cwsumn sumn vss 5f
cwoutp outp vss 10f
cwoutn outn vss 10f
cwazp azp vss 5f
cwazn azn vss 5f
.ends
