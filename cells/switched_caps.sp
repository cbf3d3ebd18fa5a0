.include transmission_gate.sp

.subckt switched_caps vinp vinn vrefp vrefn vcm sump sumn outp outn azp azn
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm
+ c1_sum c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_out c2_out_b
+ c2_cm c2_cm_b idle az
+ avdd vss

* p side capacitors, b plate (top) faces the summing node
xchp chbp chap cap_cmim w=25.8u l=25.8u ; 1.0 pF, kT/C 0.1 mV rms differential
xc1p c1bp c1ap cap_cmim w=25.8u l=25.8u ; 1.0 pF, sets the feedback factor with c2
xc2p c2bp c2ap cap_cmim w=25.8u l=25.8u ; 1.0 pF, only its charge transfer counts

* p side switches
xtrackp chap vinp track track_b avdd vss transmission_gate
xchcmp chbp ch_cm vcm vss sg13_hv_nmos w=10u l=0.45u ; b plates and sum stay near vcm, nmos alone: 1.02 kohm at ss_hot, a quarter of the gate junction
xchoutp chap outp ch_out ch_out_b avdd vss transmission_gate
xchsump chbp ch_sum sump vss sg13_hv_nmos w=10u l=0.45u ; as xchcmp
xc1outp c1ap outp c1_out c1_out_b avdd vss transmission_gate
xc1cmp c1bp c1_cm vcm vss sg13_hv_nmos w=10u l=0.45u ; as xchcmp
xc1sump c1bp c1_sum sump vss sg13_hv_nmos w=10u l=0.45u ; as xchcmp
xc1refpp c1ap vrefp c1_refp c1_refp_b avdd vss transmission_gate
xc1refnp c1ap vrefn c1_refn c1_refn_b avdd vss transmission_gate
xc1refcmp c1ap vcm c1_refcm c1_refcm_b avdd vss transmission_gate
xc2sump c2bp c2_sum sump vss sg13_hv_nmos w=10u l=0.45u ; as xchcmp
xc2outp c2ap outp c2_out c2_out_b avdd vss transmission_gate
xc2cmp c2ap vcm c2_cm c2_cm_b avdd vss transmission_gate
xidlep sump idle vcm vss sg13_hv_nmos w=10u l=0.45u ; as xchcmp

* n side capacitors, b plate (top) faces the summing node
xchn chbn chan cap_cmim w=25.8u l=25.8u ; 1.0 pF, kT/C 0.1 mV rms differential
xc1n c1bn c1an cap_cmim w=25.8u l=25.8u ; 1.0 pF, sets the feedback factor with c2
xc2n c2bn c2an cap_cmim w=25.8u l=25.8u ; 1.0 pF, only its charge transfer counts

* n side switches
xtrackn chan vinn track track_b avdd vss transmission_gate
xchcmn chbn ch_cm vcm vss sg13_hv_nmos w=10u l=0.45u ; matches xchcmp
xchoutn chan outn ch_out ch_out_b avdd vss transmission_gate
xchsumn chbn ch_sum sumn vss sg13_hv_nmos w=10u l=0.45u ; as xchcmn
xc1outn c1an outn c1_out c1_out_b avdd vss transmission_gate
xc1cmn c1bn c1_cm vcm vss sg13_hv_nmos w=10u l=0.45u ; as xchcmn
xc1sumn c1bn c1_sum sumn vss sg13_hv_nmos w=10u l=0.45u ; as xchcmn
xc1refpn c1an vrefn c1_refp c1_refp_b avdd vss transmission_gate
xc1refnn c1an vrefp c1_refn c1_refn_b avdd vss transmission_gate
xc1refcmn c1an vcm c1_refcm c1_refcm_b avdd vss transmission_gate
xc2sumn c2bn c2_sum sumn vss sg13_hv_nmos w=10u l=0.45u ; as xchcmn
xc2outn c2an outn c2_out c2_out_b avdd vss transmission_gate
xc2cmn c2an vcm c2_cm c2_cm_b avdd vss transmission_gate
xidlen sumn idle vcm vss sg13_hv_nmos w=10u l=0.45u ; as xchcmn

* auto-zero hold, top plate on the aux input
xcazp azp vss cap_cmim w=18u l=18u ; 0.5 pf, kt/c and the stored noise reach the input divided by ten
xcazn azn vss cap_cmim w=18u l=18u ; matches xcazp

* auto-zero t-switches
* the middle node is tied to vcm while az is low, because 0.1 ff from out onto a held aux gate
* closes a local loop that costs about 4 db of gain
xazp1 outp az azmp vss sg13_hv_nmos w=8u l=0.45u ; two in series stay near 2.4 kohm, pole above 100 mhz with caz
xazp2 azmp az azp vss sg13_hv_nmos w=8u l=0.45u ; as xazp1
xaztiep azmp az vcm avdd sg13_hv_pmos w=1u l=0.4u ; on while az is low, no complement needed
xazn1 outn az azmn vss sg13_hv_nmos w=8u l=0.45u ; matches xazp1
xazn2 azmn az azn vss sg13_hv_nmos w=8u l=0.45u ; matches xazp2
xaztien azmn az vcm avdd sg13_hv_pmos w=1u l=0.4u ; matches xaztiep
.ends
