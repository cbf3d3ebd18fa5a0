* residue loop with its bias, references, input and comparator load; the including deck sets
* vin_diff, drives every switch group and its complement, and holds strobe low

* supplies, references and common mode, 50 ohm each
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp_src vrefp_s 0 2.15
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 1.15
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 1.65
rvcm vcm_s vcm 50

* differential input around 1.65 V, 50 ohm a side
vinp_src vinp_s 0 {1.65 + vin_diff/2}
rinp vinp_s vinp 50
vinn_src vinn_s 0 {1.65 - vin_diff/2}
rinn vinn_s vinn 50

* bias current into the pin, fast speed
ibias_src avdd ibias 10u
ribias avdd ibias 10meg
cibias avdd ibias 1p
vslow_src slow_s 0 0
rslow slow_s slow 50
vslowb_src slow_b_s 0 {vdd}
rslowb slow_b_s slow_b 50

.include $ROOT/cells/loop.sp

xbias ibias slow slow_b vbn vbnc vbpc vbp vbcm avdd 0 bias
xloop vinp vinn vrefp vrefn vcm outp outn vbn vbnc vbpc vbp vbcm
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm c1_sum c1_refp c1_refp_b
+ c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_out c2_out_b c2_cm c2_cm_b idle az refresh refresh_b sense sense_b
+ avdd 0 loop

* both comparators load the outputs as in the converter, reset since the bench sets the decisions
xthresholds vrefp vrefn taph tapl 0 thresholds
xcmphi outp outn taph tapl strobe strobe_b cmp_hi avdd dvdd 0 comparator
xcmplo outp outn tapl taph strobe strobe_b cmp_lo avdd dvdd 0 comparator
cwstrobe strobe 0 30f
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f
