# ideal code
check ideal_centre {measure::ideal_code 0.0} 512
check ideal_top_centre {measure::ideal_code 0.930664} 988
check ideal_bottom_centre {measure::ideal_code -0.969727} 15
check ideal_negative_centre {measure::ideal_code -0.260742} 378
check ideal_clip_high {measure::ideal_code 1.5} 1023
check ideal_clip_low {measure::ideal_code -1.5} 0
fails ideal_garbled {measure::ideal_code 0.3V} "*no number*"

# rail code, vrail halved against vcm
check rail_nominal {measure::rail_code 3.3 1.65 1.0} 512
check rail_low {measure::rail_code 3.0 1.65 1.0} 435
check rail_high {measure::rail_code 3.6 1.65 1.0} 588
check rail_vcm_high {measure::rail_code 3.3 1.7 1.0} 486
check rail_vref_half {measure::rail_code 3.6 1.65 0.5} 665
check rail_clip {measure::rail_code 0.0 1.65 1.0} 0
fails rail_garbled {measure::rail_code 3.3V 1.65 1.0} "*no number*"
fails rail_no_reference {measure::rail_code 3.3 1.65 0} "*not positive*"

# bits to code, code0 first
check bits_one {measure::bits_to_code {1.2 0 0 0 0 0 0 0 0 0} 1.2} 1
check bits_msb {measure::bits_to_code {0 0 0 0 0 0 0 0 0 1.2} 1.2} 512
check bits_988 {measure::bits_to_code {0 0 1.2 1.2 1.2 0 1.2 1.2 1.2 1.2} 1.2} 988
check bits_low_supply {measure::bits_to_code {1.0 1.0 0 0 0 0 0 0 0 0} 1.08} 3
fails bits_middle {measure::bits_to_code {0.6 0 0 0 0 0 0 0 0 0} 1.2} "*neither*"
fails bits_short {measure::bits_to_code {0 0 0} 1.2} "*10 code bits*"
fails bits_garbled {measure::bits_to_code {0 0 0 0 0 0 0 0 0 x} 1.2} "*no number*"

# worst difference picks the largest either way round
check worst_first {measure::worst_difference {990 532} {988 532}} 2
check worst_second {measure::worst_difference {988 535} {988 532}} 3
check worst_sign {measure::worst_difference {985 532} {988 533}} 3
check worst_order_a {measure::worst_difference {10 20} {11 24}} 4
check worst_order_b {measure::worst_difference {20 10} {24 11}} 4
fails worst_empty {measure::worst_difference {} {}} "*no values*"
fails worst_unequal {measure::worst_difference {1 2} {1}} "*against*"
fails worst_garbled {measure::worst_difference {1 nan?} {1 2}} "*no number*"

# settling error in mV, sign does not matter
check settle_known {measure::settle_error_mv -0.7405 -0.7400} 0.5 1e-9
check settle_swapped {measure::settle_error_mv -0.7400 -0.7405} 0.5 1e-9
check settle_volts_not_mv {measure::settle_error_mv 0.002 0.0} 2.0 1e-9
fails settle_missing {measure::settle_error_mv {} 0.1} "*no number*"

# power from the supply current
check power_known {measure::power_mw -0.001 3.3} 3.3 1e-9
check power_sign {measure::power_mw 0.0005 3.0} 1.5 1e-9
fails power_garbled {measure::power_mw abc 3.3} "*no number*"

# figures from a log
check figures_read {measure::figure [measure::read_figures "x\ncode_error_lsb = 2\nq = 1e-3"] q} 1e-3
fails figures_missing {measure::figure [measure::read_figures "a = 1"] b} "*missing*"
fails figures_garbled {measure::read_figures "a = 1.2.3"} "*no number*"

# case files
set case_dir [file join [file dirname [info script]] cases]
check cases_convert {llength [measure::read_cases [file join $case_dir convert_inputs.txt]]} 8
fails cases_missing {measure::read_cases [file join $case_dir no_such_file.txt]} "*no such file*"
fails cases_garbled {measure::read_cases [file join $case_dir garbled_inputs.txt]} "*neither fast nor slow*"
check rail_cases {llength [measure::read_rail_cases [file join $case_dir rail_inputs.txt]]} 3
check rail_cases_first {lindex [measure::read_rail_cases [file join $case_dir rail_inputs.txt]] 0} {3.3 fast}
fails rail_cases_missing {measure::read_rail_cases [file join $case_dir no_such_file.txt]} "*no such file*"
fails rail_cases_garbled {measure::read_rail_cases [file join $case_dir rail_garbled.txt]} "*no voltage*"
fails rail_cases_sensor {measure::read_rail_cases [file join $case_dir convert_inputs.txt]} "*no voltage*"

# relative difference against the reference
check relative_known {measure::relative_difference 2.41 2.40} 0.0041667 1e-6
check relative_order {measure::relative_difference 2.40 2.41} 0.0041494 1e-6
check relative_sign {measure::relative_difference -2.0 -1.0} 1.0 1e-9
fails relative_zero {measure::relative_difference 1.0 0} "*zero*"
fails relative_garbled {measure::relative_difference 2.4mW 2.4} "*no number*"
check cases_beyond {llength [measure::read_cases [file join $case_dir overrange_cases.txt]]} 2
fails cases_beyond_unnamed {measure::read_cases [file join $case_dir overrange_unnamed.txt]} "*names no clipped code*"
fails cases_beyond_wrong {measure::read_cases [file join $case_dir overrange_wrong.txt]} "*not its ideal code*"

# comparator levels to decisions, as the logic takes them
check decision_up {measure::decision 1.2 1.2 1.2} 1
check decision_zero {measure::decision 0 1.2 1.2} 0
check decision_down {measure::decision 0.02 0 1.2} -1
check decision_high_wins {measure::decision 1.1 0 1.2} 1
fails decision_middle {measure::decision 0.6 0 1.2} "*neither*"
fails decision_garbled {measure::decision 1.2 x 1.2} "*no number*"

# fractional code; x = 0.930664 gives d0 to d9 = 1 1 1 1 0 0 -1 0 0 0 and V10 = (x 2^10 - 952) Vref
set d988 {1 1 1 1 0 0 -1 0 0 0}
check fraction_988 {measure::fractional_code $d988 [expr {0.930664 * 1024 - 952}] 1.0} [expr {512 * 1.930664}] 1e-6
check fraction_residue_sign {measure::fractional_code $d988 0.25 1.0} 988.125 1e-9
check fraction_residue_scale {measure::fractional_code $d988 0.25 0.5} 988.25 1e-9
check fraction_msb_weight {measure::fractional_code {1 0 0 0 0 0 0 0 0 0} 0 1.0} 768 1e-9
fails fraction_short {measure::fractional_code {1 1 1} 0 1.0} "*10 decisions*"
fails fraction_bad_decision {measure::fractional_code {2 0 0 0 0 0 0 0 0 0} 0 1.0} "*not -1, 0 or 1*"
fails fraction_garbled {measure::fractional_code $d988 0.1V 1.0} "*no number*"
check code_of_decisions {measure::decisions_code {1 1 1 1 0 0 -1 0 0 0 1}} 988
check code_of_decisions_clip {measure::decisions_code {1 1 1 1 1 1 1 1 1 1 1}} 1023
check code_of_decisions_low {measure::decisions_code {-1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1}} 0
fails code_of_decisions_short {measure::decisions_code {1 1}} "*11 decisions*"

# residues referred to the input
check referred_first {measure::referred_difference {1.0 2.0 4.0} {0.5 2.0 4.0}} 0.5 1e-12
check referred_last {measure::referred_difference {1.0 2.0 4.0} {1.0 2.0 2.0}} 0.5 1e-12
check referred_halved {measure::referred_difference {0.0 0.8 0.0} {0.0 0.0 0.0}} 0.4 1e-12
check referred_sign {measure::referred_difference {0.0 -0.8 0.0} {0.0 0.0 0.4}} 0.4 1e-12
check referred_order_a {measure::referred_difference {0.3 1.0} {0.0 0.0}} 0.5 1e-12
check referred_order_b {measure::referred_difference {0.0 0.0} {0.3 1.0}} 0.5 1e-12
fails referred_empty {measure::referred_difference {} {}} "*no values*"
fails referred_unequal {measure::referred_difference {1 2} {1}} "*against*"
fails referred_garbled {measure::referred_difference {1 x} {1 2}} "*no number*"

# case lines leave out blanks and comments
check case_lines_convert {llength [measure::case_lines [file join $case_dir convert_inputs.txt]]} 8
check case_lines_first {lindex [measure::case_lines [file join $case_dir rail_inputs.txt]] 0} {3.3 fast}
fails case_lines_missing {measure::case_lines [file join $case_dir no_such_file.txt]} "*no such file*"
