.include transmission_gate.sp

.subckt switched_caps vinp vinn vrefp vrefn vcm sump sumn outp outn
+ track track_b ch_cm ch_cm_b ch_out ch_out_b ch_sum ch_sum_b c1_out c1_out_b c1_cm c1_cm_b
+ c1_sum c1_sum_b c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_sum_b c2_out c2_out_b
+ c2_cm c2_cm_b idle idle_b
+ avdd vss

* p side capacitors, b plate (top) faces the summing node
xchp chbp chap cap_cmim w=25.8u l=25.8u ; 1.0 pF, kT/C 0.1 mV rms differential
xc1p c1bp c1ap cap_cmim w=25.8u l=25.8u ; 1.0 pF, sets the feedback factor with c2
xc2p c2bp c2ap cap_cmim w=25.8u l=25.8u ; 1.0 pF, only its charge transfer counts

* p side switches
xtrackp chap vinp track track_b avdd vss transmission_gate
xchcmp chbp vcm ch_cm ch_cm_b avdd vss transmission_gate
xchoutp chap outp ch_out ch_out_b avdd vss transmission_gate
xchsump chbp sump ch_sum ch_sum_b avdd vss transmission_gate
xc1outp c1ap outp c1_out c1_out_b avdd vss transmission_gate
xc1cmp c1bp vcm c1_cm c1_cm_b avdd vss transmission_gate
xc1sump c1bp sump c1_sum c1_sum_b avdd vss transmission_gate
xc1refpp c1ap vrefp c1_refp c1_refp_b avdd vss transmission_gate
xc1refnp c1ap vrefn c1_refn c1_refn_b avdd vss transmission_gate
xc1refcmp c1ap vcm c1_refcm c1_refcm_b avdd vss transmission_gate
xc2sump c2bp sump c2_sum c2_sum_b avdd vss transmission_gate
xc2outp c2ap outp c2_out c2_out_b avdd vss transmission_gate
xc2cmp c2ap vcm c2_cm c2_cm_b avdd vss transmission_gate
xidlep sump vcm idle idle_b avdd vss transmission_gate

* p side wire loads, estimated
cwchap chap vss 30f ; bottom plate and its wire
cwchbp chbp vss 10f ; top plate wire
cwc1ap c1ap vss 30f ; bottom plate and its wire
cwc1bp c1bp vss 10f ; top plate wire
cwc2ap c2ap vss 30f ; bottom plate and its wire
cwc2bp c2bp vss 10f ; top plate wire
cwsump sump vss 30f ; summing node wire
cwoutp outp vss 40f ; output wire to both comparators

* n side capacitors, b plate (top) faces the summing node
xchn chbn chan cap_cmim w=25.8u l=25.8u ; 1.0 pF, kT/C 0.1 mV rms differential
xc1n c1bn c1an cap_cmim w=25.8u l=25.8u ; 1.0 pF, sets the feedback factor with c2
xc2n c2bn c2an cap_cmim w=25.8u l=25.8u ; 1.0 pF, only its charge transfer counts

* n side switches
xtrackn chan vinn track track_b avdd vss transmission_gate
xchcmn chbn vcm ch_cm ch_cm_b avdd vss transmission_gate
xchoutn chan outn ch_out ch_out_b avdd vss transmission_gate
xchsumn chbn sumn ch_sum ch_sum_b avdd vss transmission_gate
xc1outn c1an outn c1_out c1_out_b avdd vss transmission_gate
xc1cmn c1bn vcm c1_cm c1_cm_b avdd vss transmission_gate
xc1sumn c1bn sumn c1_sum c1_sum_b avdd vss transmission_gate
xc1refpn c1an vrefn c1_refp c1_refp_b avdd vss transmission_gate
xc1refnn c1an vrefp c1_refn c1_refn_b avdd vss transmission_gate
xc1refcmn c1an vcm c1_refcm c1_refcm_b avdd vss transmission_gate
xc2sumn c2bn sumn c2_sum c2_sum_b avdd vss transmission_gate
xc2outn c2an outn c2_out c2_out_b avdd vss transmission_gate
xc2cmn c2an vcm c2_cm c2_cm_b avdd vss transmission_gate
xidlen sumn vcm idle idle_b avdd vss transmission_gate

* n side wire loads, estimated
cwchan chan vss 30f ; bottom plate and its wire
cwchbn chbn vss 10f ; top plate wire
cwc1an c1an vss 30f ; bottom plate and its wire
cwc1bn c1bn vss 10f ; top plate wire
cwc2an c2an vss 30f ; bottom plate and its wire
cwc2bn c2bn vss 10f ; top plate wire
cwsumn sumn vss 30f ; summing node wire
cwoutn outn vss 40f ; output wire to both comparators

* output short during idle
xidleout outp outn idle idle_b avdd vss transmission_gate
.ends
