source [file join $root scripts deck.tcl]
source [file join $root scripts model_decks.tcl]

# the real-number model with the logic, built with the given parameters and run on the inputs;
# returns one line a conversion: code, eleven decisions and the residue held in c10 p4
proc model_details {name parameters inputs {plusargs {}}} {
    global root
    set work [file join $root build tests]
    file mkdir $work
    set image [model_decks::build_model $root $work $name $parameters icarus]
    deck::write [file join $work $name.inputs] [join $inputs "\n"]
    set text [exec {*}$image +inputs=[file join $work $name.inputs] +codes=[file join $work $name.codes] \
        +details=[file join $work $name.details] {*}$plusargs 2>@1]
    if {![regexp "conversions = [llength $inputs]" $text]} {
        error "model run $name: $text"
    }
    return [split [string trim [deck::slurp [file join $work $name.details]]] "\n"]
}

proc fraction {line} {
    return [measure::fractional_code [lrange $line 1 10] [lindex $line 12] 1.0]
}

# ideal model: the fractional code is 512 (1 + x), and the details agree with the code
set ideal [model_details ideal {} {0.1 -0.3}]
check model_ideal_fraction {fraction [lindex $ideal 0]} 563.2 1e-6
check model_ideal_negative {fraction [lindex $ideal 1]} 358.4 1e-6
check model_ideal_code {measure::decisions_code [lrange [lindex $ideal 0] 1 11]} [lindex $ideal 0 0]

# a sampling offset moves it by 512 per volt, a bit-cycle offset by 511.5, a first offset by 256,
# and a first gain by 256 V0
check model_sample_offset {fraction [lindex [model_details sample {SAMPLE_OFFSET 1e-3} {0.1}] 0]} 563.712 1e-6
check model_sample_error {fraction [lindex [model_details gain {SAMPLE_ERROR 1e-3} {0.5}] 0]} [expr {512 * (1 + 0.5 * 0.999)}] 1e-6
check model_offset {fraction [lindex [model_details offset {OFFSET -1e-3} {0.1}] 0]} [expr {563.2 - 0.5115}] 1e-6
check model_first_offset {fraction [lindex [model_details first {FIRST_OFFSET 1e-3} {0.1}] 0]} 563.456 1e-6
check model_first_gain {fraction [lindex [model_details first_gain {FIRST_GAIN -1e-3} {0.5}] 0]} [expr {768 - 0.128}] 1e-6

# a reference error moves the residue by REF_ERROR d Vref in every cycle that subtracts
set reference [model_details reference {REF_ERROR 1e-3} {0.6}]
set expected 0.0
set weight 256.0
foreach d [lrange [lindex $reference 0] 1 10] {
    set expected [expr {$expected + $weight * $d * 1e-3}]
    set weight [expr {$weight / 2}]
}
check model_reference {expr {[fraction [lindex $reference 0]] - 512 * 1.6}} $expected 1e-6

# beyond full scale the swing holds the residue past the thresholds, so the code clips
set beyond [model_details beyond {SWING_HI 3.2 SWING_LO -3.2} {1.1 -1.1}]
check model_overrange_high {lindex $beyond 0 0} 1023
check model_overrange_low {lindex $beyond 1 0} 0
check model_swing_acts {lindex [model_details clipped {SWING_HI 0.9 SWING_LO -0.9} {0.95}] 0 0} 972

# the model's settling and cubic transfer against model_fit's, a slow and a fast slew rate
source [file join $root scripts model_fit.tcl]
proc model_functions {name parameters} {
    global root
    set image [file join $root build tests $name.vvp]
    set command [list iverilog -g2012 -s model_functions -o $image]
    foreach {parameter value} $parameters {
        lappend command -P model_functions.$parameter=$value
    }
    exec {*}$command [file join $root tests cases model_functions.sv] [file join $root model snocycle_model.sv] 2>@1
    set text [exec vvp -n $image 2>@1]
    if {![regexp -line {^settle (\S+) (\S+) (\S+) (\S+)$} $text -> a b c d]
        || ![regexp -line {^transfer (\S+) (\S+) (\S+)$} $text -> e f g]} {
        error "model functions $name: $text"
    }
    return [list $a $b $c $d $e $f $g]
}
set fast [model_functions fast {SLEW 0.15}]
check model_settle_linear {lindex $fast 0} [model_fit::settle 0.1 0.0 2e-9 150e6 20e-9] 1e-12
check model_settle_slewing {lindex $fast 1} [model_fit::settle 0.87 0.0 2e-9 150e6 20e-9] 1e-12
check model_settle_falling {lindex $fast 2} [model_fit::settle 0.0 0.87 2e-9 150e6 20e-9] 1e-12
set slow [model_functions slow {SLEW 0.05}]
check model_settle_slow {lindex $slow 1} [model_fit::settle 0.87 0.0 2e-9 50e6 20e-9] 1e-12
check model_settle_unfinished {lindex $slow 3} 1.0 1e-12

# Vn = linear + CUBIC Vn^3, solved, and clipped at the swing
proc cubic_root {linear cubic} {
    set vn $linear
    for {set i 0} {$i < 50} {incr i} {
        set vn [expr {$linear + $cubic * $vn ** 3}]
    }
    return $vn
}
check model_cubic {lindex $fast 4} [cubic_root 1.0 0.01] 1e-9
check model_cubic_odd {lindex $fast 5} [cubic_root -0.5 0.01] 1e-9
check model_cubic_clipped {lindex $fast 6} 1.5 1e-12

fails model_no_inputs {model_details empty {} {}} "*no input*"

# rail readings: an exact half against vcm gives the ideal codes and fractional codes
# a logic without rail and rail_sel fails these, since no rail code comes
check model_rail_codes {set rail [model_details rail {} {3.0 3.3 3.6} +rail]; lmap line $rail {lindex $line 0}} {435 512 588}
check model_rail_low {fraction [lindex $rail 0]} 435.2 1e-6
check model_rail_mid {fraction [lindex $rail 1]} 512.0 1e-6
check model_rail_high {fraction [lindex $rail 2]} 588.8 1e-6
check model_rail_ideal_code {expr {[measure::rail_code 3.6 1.65 1.0] - [lindex $rail 2 0]}} 0
# a ratio 0.2 % high moves 3.3 V by 0.0066 V at the tap, 3.38 LSB
check model_rail_ratio {fraction [lindex [model_details rail_ratio {RAIL_RATIO 0.501} {3.3} +rail] 0]} \
    [expr {512 * (1 + 0.501 * 3.3 - 1.65)}] 1e-6
# the first reading after the divider turns on joins ch from vcm, so the settling share pulls 3.0 V
# up towards it, and the rise share pulls every tap down; each reading is such a first one
check model_rail_settle {fraction [lindex [model_details rail_settle {RAIL_SETTLE 1e-3} {3.0} +rail] 0]} \
    [expr {512 * (1 - 0.15 + 1e-3 * 0.15)}] 1e-6
check model_rail_rise {set risen [model_details rail_rise {RAIL_RISE 1e-3} {3.3 3.3} +rail]; fraction [lindex $risen 0]} \
    [expr {512 * (1 - 1e-3 * 1.65)}] 1e-6
check model_rail_rise_again {fraction [lindex $risen 1]} [expr {512 * (1 - 1e-3 * 1.65)}] 1e-6
check model_rail_vcm {fraction [lindex [model_details rail_vcm {VCM 1.7} {3.3} +rail] 0]} [expr {512 * (1 - 0.05)}] 1e-6
# the sensor path is untouched by the rail terms
check model_rail_sensor {fraction [lindex [model_details rail_sensor {RAIL_RATIO 0.6 RAIL_SETTLE 0.1} {0.1}] 0]} 563.2 1e-6

# the rail input alone: the sensor path, the first join as the divider turns on (ch's plate at vin / 2),
# a join from half the output that ch tracked in p4, and a divider that turns on again under ch
proc rail_functions {} {
    global root
    set image [file join $root build tests rail_functions.vvp]
    exec iverilog -g2012 -s rail_functions -o $image [file join $root tests cases rail_functions.sv] \
        [file join $root model snocycle_model.sv] 2>@1
    set text [exec vvp -n $image 2>@1]
    set levels {}
    foreach name {sensor first join wake} {
        if {![regexp -line "^$name (\\S+)$" $text -> level]} {
            error "rail functions: no $name level in $text"
        }
        lappend levels $level
    }
    return $levels
}
lassign [rail_functions] sensor first join wake
check rail_sensor {set sensor} 0.2 1e-12
check rail_first {set first} [expr {-0.15 + 1e-3 * (0.1 + 0.15) - 2e-4 * 1.5}] 1e-12
check rail_join {set join} [expr {-0.15 + 1e-3 * (0.4 + 0.15)}] 1e-12
check rail_wake {set wake} -0.15 1e-12

# the ramp runs in a Verilator build of the model; with every term of the model set, the two builds
# give the same codes, decisions and held residues on a stretch of ramp across both thresholds
proc both_builds {name values inputs} {
    global root
    set work [file join $root build tests]
    file mkdir $work
    deck::write [file join $work $name.inputs] [join $inputs "\n"]
    set result {}
    foreach simulator {icarus verilator} {
        set image [model_decks::build_model $root $work ${name}_$simulator $values $simulator]
        set text [exec {*}$image +inputs=[file join $work $name.inputs] \
            +codes=[file join $work ${name}_$simulator.codes] +details=[file join $work ${name}_$simulator.details] 2>@1]
        if {![regexp "conversions = [llength $inputs]" $text]} {
            error "model run ${name}_$simulator: $text"
        }
        lappend result [string trim [deck::slurp [file join $work ${name}_$simulator.details]]]
    }
    return $result
}
set terms {SAMPLE_ERROR 2e-4 SAMPLE_OFFSET -3e-4 GAIN_ERROR 1.5e-4 REF_ERROR -2e-4 CUBIC -1e-4
    INPUT_CUBIC 5e-5 OFFSET 2e-4 FIRST_OFFSET -1e-4 FIRST_GAIN 3e-4 SWING_HI 1.2 SWING_LO -1.25
    SLEW 0.12 TAU 3.1 SETTLE_TIME 35.2 TH_HI 0.243 TH_LO -0.262 TCLK 41.6667}
set stretch {}
for {set i 0} {$i < 400} {incr i} {
    lappend stretch [expr {-0.3 + 0.0015 * $i}]
}
# codes and decisions alike, and held residues within 1 nV (the two builds round differently in the
# last printed digit)
proc builds_apart {icarus verilator} {
    set lines_i [split $icarus "\n"]
    set lines_v [split $verilator "\n"]
    if {[llength $lines_i] != [llength $lines_v]} {
        return "[llength $lines_i] against [llength $lines_v] lines"
    }
    set apart 0
    foreach a $lines_i b $lines_v {
        if {[lrange $a 0 11] ne [lrange $b 0 11] || abs([lindex $a 12] - [lindex $b 12]) > 1e-9} {
            incr apart
        }
    }
    return $apart
}
lassign [both_builds builds $terms $stretch] icarus verilator
check model_builds_equal {builds_apart $icarus $verilator} 0
check model_builds_count {llength [split $verilator "\n"]} 400
check model_builds_codes {llength [lsort -unique [lmap line [split $verilator "\n"] {lindex $line 0}]]} 307
# a residue 2 nV off, a code off, and a short list are all told apart
set shifted [lreplace [split $icarus "\n"] 0 0 [lreplace [lindex [split $icarus "\n"] 0] 12 12 \
    [expr {[lindex [split $icarus "\n"] 0 12] + 2e-9}]]]
check model_builds_residue_apart {builds_apart $icarus [join $shifted "\n"]} 1
set recoded [lreplace [split $icarus "\n"] 5 5 [lreplace [lindex [split $icarus "\n"] 5] 0 0 999]]
check model_builds_code_apart {builds_apart $icarus [join $recoded "\n"]} 1
check model_builds_short {builds_apart $icarus [join [lrange [split $icarus "\n"] 1 end] "\n"]} "400 against 399 lines"
fails model_build_unknown {model_decks::build_model $root [file join $root build tests] nosim {} modelsim} "*not icarus or verilator*"
