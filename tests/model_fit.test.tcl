source [file join $root scripts model_fit.tcl]

# a straight line and a plane through exact points
check line_slope {lindex [model_fit::least_squares {{0 1} {1 1} {2 1} {3 1}} {1 3 5 7}] 0} 2.0 1e-12
check line_offset {lindex [model_fit::least_squares {{0 1} {1 1} {2 1} {3 1}} {1 3 5 7}] 1} 1.0 1e-12
set plane {{0 1 2} {1 0 1} {1 1 0} {2 1 1}}
check plane_a {lindex [model_fit::least_squares $plane {8 4 3 7}] 0} 1.0 1e-12
check plane_b {lindex [model_fit::least_squares $plane {8 4 3 7}] 1} 2.0 1e-12
check plane_c {lindex [model_fit::least_squares $plane {8 4 3 7}] 2} 3.0 1e-12
check line_noisy {lindex [model_fit::least_squares {{-1 1} {0 1} {1 1}} {-1.1 0.2 0.9}] 0} 1.0 1e-12
fails fit_too_few {model_fit::least_squares {{1 1}} {2}} "*cannot fix 2*"
fails fit_degenerate {model_fit::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} "*do not fix*"
fails fit_unequal {model_fit::least_squares {{1 1} {2 1}} {1 2 3}} "*against*"
fails fit_garbled {model_fit::least_squares {{1 1} {2 x}} {1 2}} "*no number*"
fails fit_nan {model_fit::least_squares {{1 1} {2 1}} {1 nan}} "*no number*"

# the worst residual is taken either way round
check residual_first {model_fit::worst_residual {{1} {1}} {1.3 0.9} {1.0}} 0.3 1e-12
check residual_second {model_fit::worst_residual {{1} {1}} {0.9 1.3} {1.0}} 0.3 1e-12
check residual_negative {model_fit::worst_residual {{1} {1}} {1.1 0.6} {1.0}} 0.4 1e-12

# sampling with a known gain error and offset
set sampled {}
foreach vin {0.98 -0.98 0.1} {
    lappend sampled [list $vin [expr {(1 - 4.6e-4) * $vin - 85e-6}]]
}
check sampling_error {dict get [model_fit::sampling $sampled] error} 4.6e-4 1e-12
check sampling_offset {dict get [model_fit::sampling $sampled] offset} -85e-6 1e-12
check sampling_gain_sign {dict get [model_fit::sampling {{1.0 1.001} {-1.0 -1.001}}] error} -1e-3 1e-12
check sampling_residual {dict get [model_fit::sampling {{1.0 1.0} {-1.0 -1.0} {0.0 1e-4}}] residual} [expr {2e-4 / 3}] 1e-12
fails sampling_one_point {model_fit::sampling {{0.5 0.5}}} "*cannot fix*"
fails sampling_garbled {model_fit::sampling {{0.5 0.5V} {0.1 0.1}}} "*no number*"

# bit cycles from points made with known terms, each solved for Vn as the model does
proc transfer_points {gain reference cubic offset first_offset first_gain vref {input_cubic 0}} {
    set points {}
    foreach {v d first} {0.98 1 1 0.96 1 0 0.92 1 0 0.84 1 0 0.36 1 0 -0.28 -1 0 0.44 0 0
                         -0.98 -1 1 -0.96 -1 0 -0.68 -1 0 0.28 1 0 -0.44 0 0 0.1 0 1 0.2 0 0 0.4 0 0} {
        set linear [expr {(1 - $gain) * (2 * $v - $d * $vref) + $reference * $d * $vref + $offset
                          + $first * ($first_offset + $first_gain * $v) + $input_cubic * $v ** 3}]
        set vn $linear
        for {set i 0} {$i < 20} {incr i} {
            set vn [expr {$linear + $cubic * $vn ** 3}]
        }
        lappend points [list $v $d $vn $first]
    }
    return $points
}
set known [model_fit::transfer [transfer_points 1.5e-4 4.5e-4 2e-4 -1.6e-4 1.5e-4 1.8e-4 1.0] 1.0]
check transfer_gain {dict get $known gain} 1.5e-4 1e-10
check transfer_reference {dict get $known reference} 4.5e-4 1e-10
check transfer_cubic {dict get $known cubic} 2e-4 1e-10
check transfer_offset {dict get $known offset} -1.6e-4 1e-10
check transfer_first {dict get $known first_offset} 1.5e-4 1e-10
check transfer_first_gain {dict get $known first_gain} 1.8e-4 1e-10
check transfer_exact {expr {[dict get $known residual] < 1e-12}} 1
check transfer_no_input_cubic {dict get $known input_cubic} 0 1e-10
# a cubic in the cycle's input residue apart from the one in its output, either sign
set both [model_fit::transfer [transfer_points 1.5e-4 4.5e-4 2e-4 -1.6e-4 1.5e-4 1.8e-4 1.0 -1.3e-4] 1.0]
check transfer_input_cubic {dict get $both input_cubic} -1.3e-4 1e-10
check transfer_input_cubic_output {dict get $both cubic} 2e-4 1e-10
check transfer_input_cubic_gain {dict get $both gain} 1.5e-4 1e-10
check transfer_input_cubic_sign {dict get [model_fit::transfer [transfer_points 0 0 0 0 0 0 1.0 3e-4] 1.0] input_cubic} 3e-4 1e-10
set swapped [model_fit::transfer [transfer_points 1.5e-4 -4.5e-4 2e-4 1.6e-4 -1.5e-4 -1.8e-4 1.0] 1.0]
check transfer_reference_sign {dict get $swapped reference} -4.5e-4 1e-10
check transfer_offset_sign {dict get $swapped offset} 1.6e-4 1e-10
check transfer_first_gain_sign {dict get $swapped first_gain} -1.8e-4 1e-10
check transfer_half_vref {dict get [model_fit::transfer [transfer_points 3e-4 2e-4 0 0 0 0 0.5] 0.5] reference} 2e-4 1e-10
fails transfer_no_first {model_fit::transfer {{0.1 0 0.2 0} {0.2 0 0.4 0} {0.4 0 0.8 0} {0.8 1 0.6 0} {0.6 1 0.2 0}} 1.0} "*from c1*"
fails transfer_bad_decision {model_fit::transfer {{0.1 2 0.2 1}} 1.0} "*decision*"
fails transfer_garbled {model_fit::transfer {{0.1 0 x 1}} 1.0} "*no number*"

# points of one run: c1 is first, and a residue beyond the reference leaves its transfers out
set held {0.98 0.96 0.92 0.84 2.76 3.2}
set run [model_fit::run_points $held {1 1 1 -1 1 0} 1.0]
check run_points_count {llength $run} 3
check run_points_first {lindex $run 0} {0.98 1 0.96 1}
check run_points_later {lindex $run 2} {0.92 1 0.84 0}
check run_points_half_vref {llength [model_fit::run_points {0.45 0.4 0.3} {0 0} 0.5]} 2
check run_points_beyond {llength [model_fit::run_points {0.45 0.9 0.3} {0 0} 0.5]} 0
fails run_points_short {model_fit::run_points $held {1 1} 1.0} "*2 decisions for 6*"
fails run_points_garbled {model_fit::run_points {0.1 x} {0} 1.0} "*no number*"

# the slower of the two slopes, either one
check slew_rise_slower {model_fit::slew 140e6 -150e6} 140e6
check slew_fall_slower {model_fit::slew 150e6 -140e6} 140e6
fails slew_wrong_sign {model_fit::slew 150e6 140e6} "*no slewing*"
fails slew_garbled {model_fit::slew 150e6 nan} "*no number*"

# settling: linear below the slew limit, then slewing, with either sign of step
check settle_linear {model_fit::settle 0.1 0.0 2e-9 150e6 20e-9} [expr {0.1 - 0.1 * exp(-10)}] 1e-15
check settle_linear_down {model_fit::settle -0.1 0.0 2e-9 150e6 20e-9} [expr {-0.1 + 0.1 * exp(-10)}] 1e-15
check settle_slewing {model_fit::settle 0.87 0.0 2e-9 150e6 20e-9} [expr {0.87 - 0.3 * exp(-(20e-9 - (0.87 / 150e6 - 2e-9)) / 2e-9)}] 1e-15
check settle_slewing_down {model_fit::settle 0.0 0.87 2e-9 150e6 20e-9} [expr {0.3 * exp(-(20e-9 - (0.87 / 150e6 - 2e-9)) / 2e-9)}] 1e-15
check settle_slew_unfinished {model_fit::settle 2.0 0.0 2e-9 50e6 20e-9} 1.0 1e-12
check settle_slower_is_worse {expr {[model_fit::settle 0.87 0 2e-9 75e6 20e-9] < [model_fit::settle 0.87 0 2e-9 150e6 20e-9]}} 1
fails settle_no_tau {model_fit::settle 0.5 0 0 150e6 20e-9} "*not positive*"
fails settle_garbled {model_fit::settle 0.5V 0 2e-9 150e6 20e-9} "*no number*"

# noise: kT/C of 1 pF at 300 K is 64.358 uV a side; three stored samples a cycle give the output
# noise itself at the input, two would give sqrt(2/3) of it
check noise_ktc {model_fit::sampled_noise 26.85 1e-12 0.0} [expr {sqrt(2) * 64.358e-6}] 1e-9
check noise_output_share {model_fit::sampled_noise -273.15 1e-12 300e-6} 300e-6 1e-12
check noise_two_samples {model_fit::sampled_noise -273.15 1e-12 300e-6 2} [expr {300e-6 * sqrt(2.0 / 3)}] 1e-12
check noise_az {model_fit::az_noise 563e-6 0.1} 56.3e-6 1e-12
check noise_az_ratio_scales {expr {[model_fit::az_noise 500e-6 0.2] / [model_fit::az_noise 500e-6 0.1]}} 2.0 1e-12
fails noise_no_cap {model_fit::sampled_noise 27 0 1e-4} "*out of range*"
fails noise_no_samples {model_fit::sampled_noise 27 1e-12 1e-4 0} "*out of range*"
fails noise_az_negative {model_fit::az_noise -1e-6 0.1} "*out of range*"
fails noise_az_garbled {model_fit::az_noise 5u 0.1} "*no number*"

# an ota offset reaches the input once through V0 and twice halved through each residue
check offset_input {model_fit::offset_at_input 1e-6} [expr {1e-6 * (3.0 - 2.0 / 1024)}] 1e-15
check offset_input_sign {model_fit::offset_at_input -2e-6} [expr {-2e-6 * (3.0 - 2.0 / 1024)}] 1e-15
fails offset_input_garbled {model_fit::offset_at_input 1uV} "*no number*"

# residue bound: 1 mV in V0 is 0.512 LSB, 1 mV in V1 half of it, in V10 1/1024 of it
set zeros [lrepeat 10 0.0]
check bound_sample {model_fit::residue_bound 1e-3 $zeros 1.0} 0.512 1e-12
check bound_first {model_fit::residue_bound 0 [lreplace $zeros 0 0 1e-3] 1.0} 0.256 1e-12
check bound_last {model_fit::residue_bound 0 [lreplace $zeros 9 9 -1e-3] 1.0} 0.0005 1e-12
check bound_vref {model_fit::residue_bound 1e-3 $zeros 0.5} 1.024 1e-12
fails bound_short {model_fit::residue_bound 0 {1e-4 1e-4} 1.0} "*10 cycle errors*"
fails bound_garbled {model_fit::residue_bound 0 [lreplace $zeros 3 3 abc] 1.0} "*no number*"

# rail divider: an exact ratio, one a little off, and the residual of a tap that bends with vrail
check rail_ratio_half {dict get [model_fit::rail_ratio {{3.6 1.8} {3.3 1.65} {3.0 1.5}}] ratio} 0.5 1e-12
check rail_ratio_exact {dict get [model_fit::rail_ratio {{3.6 1.8} {3.3 1.65} {3.0 1.5}}] residual} 0.0 1e-12
check rail_ratio_off {dict get [model_fit::rail_ratio {{3.6 1.7982} {3.0 1.4985}}] ratio} 0.4995 1e-12
set bent [model_fit::rail_ratio {{3.0 1.5003} {3.6 1.8}}]
set bent_ratio [expr {(3.0 * 1.5003 + 3.6 * 1.8) / (9.0 + 12.96)}]
check rail_ratio_bent {dict get $bent ratio} $bent_ratio 1e-12
check rail_ratio_residual {dict get $bent residual} [expr {1.5003 - 3.0 * $bent_ratio}] 1e-12
fails rail_ratio_no_tap {model_fit::rail_ratio {{3.3}}} "*not vrail and tap*"
fails rail_ratio_garbled {model_fit::rail_ratio {{3.3 1.65V}}} "*no number*"
fails rail_ratio_no_rail {model_fit::rail_ratio {{0 0}}} "*not positive*"
fails rail_ratio_empty {model_fit::rail_ratio {}} "*no fitted*"

# a join from below and from above leaving 1e-3 of its 0.65 V step, and one that overshoots
check rail_share_below {model_fit::rail_share 1.0 -0.65e-3 1.65} 1e-3 1e-12
check rail_share_above {model_fit::rail_share 2.3 0.65e-3 1.65} 1e-3 1e-12
check rail_share_overshoot {model_fit::rail_share 1.0 0.65e-3 1.65} -1e-3 1e-12
check rail_share_small_step {model_fit::rail_share 1.5 -0.3e-3 1.8} 1e-3 1e-12
fails rail_share_no_step {model_fit::rail_share 1.65 1e-5 1.6505} "*within 1 mV*"
fails rail_share_unsettled {model_fit::rail_share 1.0 -0.65 1.65} "*kept*"
fails rail_share_garbled {model_fit::rail_share 1.0 {} 1.65} "*no number*"

# the tap 2e-4 of its level short after the turn-on, with ch joined at the tap's level and 0.15 V
# below it
check rail_rise_level {model_fit::rail_rise 1.65 -3.3e-4 1.65 7e-4} 2e-4 1e-12
check rail_rise_step {model_fit::rail_rise 1.5 [expr {7e-4 * -0.15 - 2e-4 * 1.65}] 1.65 7e-4} 2e-4 1e-12
check rail_rise_ahead {model_fit::rail_rise 1.65 1.65e-4 1.65 0} -1e-4 1e-12
fails rail_rise_off {model_fit::rail_rise 1.65 0 0.002 7e-4} "*did not turn on*"
fails rail_rise_garbled {model_fit::rail_rise 1.65 -3e-4 1.65 nan} "*no number*"
