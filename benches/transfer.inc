* residue loop with its bias, references, input select and comparator load; the including deck sets
* vin_diff and slow_on (1 for the slow speed), drives every switch group and its complement, and
* holds strobe low

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.param supply_ramp=40n ramp_from=1 vrail_dc=3.3
.include $ROOT/benches/sources.inc

* speed
vslow_src slow_s 0 {slow_on*vdd}
rslow slow_s slow 50
vslowb_src slow_b_s 0 {(1-slow_on)*vdd}
rslowb slow_b_s slow_b 50

.include $ROOT/cells/loop.sp

xbias ibias slow slow_b 0 avdd vbn vbnc vbpc vbp vbcm avdd 0 bias

* input select on the sensor path, rail and pd low, with its wire to switched_caps as in the converter
vrail_pin rail 0 0
vpd pd 0 0
xrail vrail vinp vinn vcm inp inn rail pd avdd dvdd 0 rail_input
cw_inp inp 0 20f
cw_inn inn 0 20f

xloop inp inn vrefp vrefn vcm outp outn vbn vbnc vbpc vbp vbcm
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
