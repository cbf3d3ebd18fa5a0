#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts linearity.tcl]
source [file join $root scripts model_decks.tcl]
source [file join $root scripts model_fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

deck::require_env model {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD SIGNOFF_TEMP SIGNOFF_CORNER}
foreach tool {ngspice iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set corner $env(SIGNOFF_CORNER)
set seed [expr {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 1}]
# block runs one at a time, as signoff gives a command bench one core
set jobs [expr {[info exists env(SNOCYCLE_JOBS)] ? $env(SNOCYCLE_JOBS) : 1}]
set cases_mode [info exists env(SNOCYCLE_MODEL_INPUTS)]
# with SNOCYCLE_MODEL_RAIL=1 the cases are rail readings, vrail in volts
set rail_cases [expr {[info exists env(SNOCYCLE_MODEL_RAIL)] ? $env(SNOCYCLE_MODEL_RAIL) : 0}]
if {$rail_cases ni {0 1} || ($rail_cases && !$cases_mode)} {
    fail "SNOCYCLE_MODEL_RAIL is '$rail_cases', not 0, or 1 with SNOCYCLE_MODEL_INPUTS"
}
set rail_runs [expr {$rail_cases || !$cases_mode}]
# the transfer runs drive the switches from pwl sources (bench), or through the phase generator and
# the request drivers of the conversion benches (phase), which costs about 160 s more (make residue-check)
set drive [expr {[info exists env(SNOCYCLE_TRANSFER)] ? $env(SNOCYCLE_TRANSFER) : "bench"}]
if {$drive ni {bench phase}} {
    fail "SNOCYCLE_TRANSFER is '$drive', not bench or phase"
}

# clocks, reference, and ch as drawn
set periods {fast 41.6667e-9 slow 333.333e-9}
set tclk [dict get $periods fast]
if {[catch {lassign [measure::nominal $root] vcm vref} message]} {
    fail $message
}
set cap 1.0e-12

# the speeds to model: the model bench runs at 500 kS/s, convert's inputs at their own speed
set speeds fast
if {$cases_mode} {
    if {[catch {set cases [expr {$rail_cases ? [measure::read_rail_cases $env(SNOCYCLE_MODEL_INPUTS)]
            : [measure::read_cases $env(SNOCYCLE_MODEL_INPUTS)]}]} message]} {
        fail $message
    }
    set speeds {}
    foreach case $cases {
        lassign $case x speed
        if {$speed ni {fast slow}} {
            fail "input $x has speed '$speed', not fast or slow"
        }
        if {$speed ni $speeds} {
            lappend speeds $speed
        }
    }
    if {$rail_cases && "slow" in $speeds} {
        fail "a rail case at the slow speed, where the rail block run gives no settling of the tap"
    }
}

# transfer runs, each an input and a decision for the p4 of every cycle that runs
# the full-scale runs end with a large step in c9 p4 for the slew rate and a step past the rails in
# c10 p4 for the swing, and the third samples a small input and stops after c3 to save time
set transfer_runs {
    rise 0.98 ppppppnznpz
    fall -0.98 nnnnnnpzpnz
    middle 0.1 zzpz
}
set first_p4 14
# every phase from c0 p4 on is held long enough to settle fully at its speed
set holds {fast 100e-9 slow 400e-9}

# switch timing and the auto-zero noise first, from the requests of c0 p2 to c1 p4
if {[catch {set states [model_decks::sequence $root $work ppppp 18]} message]} {
    fail "switch sequence of the timing run: $message"
}
set az_index [lsearch $model_decks::groups az]
if {[string index [lindex $states 12] $az_index] != 1 || [string index [lindex $states 13] $az_index] != 0} {
    fail "the auto-zero does not open at the edge that starts c0 p3"
}
# convert's inputs run noise-free, and the ota and auto-zero noise decks feed the noise alone
set noise_runs [expr {!$cases_mode}]
set timing_states [lrange $states 12 18]
set timing_deck [file join $work model_timing.sp]
set noise_deck [file join $work model_az_noise.sp]
set first_decks [list $timing_deck]
if {[catch {
    deck::write $timing_deck [model_decks::phase_timing $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        $timing_states $tclk $vdd $env(SIGNOFF_DVDD)]
    if {$noise_runs} {
        deck::write $noise_deck [model_decks::az_noise $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [lindex $states 12]]
        lappend first_decks $noise_deck
    }
} message]} {
    fail "timing and noise decks: $message"
}

# the decks write their data files where they run
proc run_decks {decks} {
    global work root jobs
    cd $work
    set failed [deck::run_all $decks $jobs]
    cd $root
    if {[llength $failed] > 0} {
        fail "[join [lmap deck $failed {file tail $deck}] {, }] failed, see the logs in $work"
    }
    foreach path $decks {
        set log [deck::slurp "[file rootname $path].log"]
        if {[regexp -line {^Warning from checkvalid.*$|^.*no such vector.*$} $log line]} {
            fail "[file tail $path]: $line"
        }
    }
}
run_decks $first_decks

proc block_log {name} {
    global work
    return [deck::slurp [file join $work "model_$name.log"]]
}

if {[catch {
    set timing [model_decks::read_timing [block_log timing] $timing_states]
    set cpu_blocks [dict get $timing cpu]
    if {$noise_runs} {
        set noise_figures [measure::read_figures [block_log az_noise]]
        set az_stored [expr {1e-6 * [model_decks::finite $noise_figures az_stored_uv]}]
        set cpu_blocks [expr {$cpu_blocks + [model_decks::finite $noise_figures cpu_s]}]
    }
} message]} {
    fail "timing and noise figures: $message"
}

# block runs
set decks {}
# the comparator deck's delay rerun is left out, since the model takes the thresholds alone
# every deck draws its own mismatch, so in a mismatch sample the thresholds come from a draw that is
# independent of the loop's and of the transfer runs'
# the comparator ramps move 4 mV a phase instead of 2 over the same span, which cut their run from
# 39 to 23 s of CPU at tt and finds the thresholds within 2 mV instead of 1 mV (doc/failures.md)
set blocks [list comparator "* delay, rerun" loop {}]
if {$noise_runs} {
    lappend blocks ota {}
}
if {$rail_runs} {
    lappend blocks rail_input {}
}
foreach {name until} $blocks {
    set path [file join $work model_$name.sp]
    set text [model_decks::project [file join $root benches $name.sp] $root \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $until]
    if {$name eq "comparator" && [catch {set text [model_decks::set_param $text ramp_step 4m]} message]} {
        fail "comparator deck: $message"
    }
    deck::write $path $text
    lappend decks $path
}
foreach speed $speeds {
    set period [dict get $periods $speed]
    foreach {name x decisions} $transfer_runs {
        set last_edge [expr {$first_p4 + 4 * [string length $decisions] - 3}]
        set edges [model_decks::edge_times $last_edge $period $first_p4 [dict get $holds $speed]]
        if {[catch {set states [model_decks::sequence $root $work $decisions $last_edge]} message]} {
            fail "switch sequence of the $name run: $message"
        }
        set path [file join $work model_transfer_[expr {$speed eq "fast" ? $name : "${name}_slow"}].sp]
        deck::write $path [model_decks::transfer $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $x $decisions $states $edges $first_p4 $vdd $drive $env(SIGNOFF_DVDD) $period \
            [expr {$speed eq "slow"}] $timing]
        lappend decks $path
    }
}
run_decks $decks

if {[catch {
    if {$noise_runs} {
        set ota [measure::read_figures [block_log ota]]
        set ota_gain_db [measure::figure $ota gain_db]
        set output_noise [expr {1e-6 * [measure::figure $ota output_noise_uv]}]
        set az_ratio [measure::figure $ota az_gm_ratio]
        set cpu_blocks [expr {$cpu_blocks + [measure::figure $ota cpu_s]}]
    }

    set loop [measure::read_figures [block_log loop]]
    set pm_p4 [measure::figure $loop pm_p4_fast_deg]

    set comparator [measure::read_figures [block_log comparator]]
    set th_hi [expr {1e-3 * [measure::figure $comparator th_hi_mv]}]
    set th_lo [expr {1e-3 * [measure::figure $comparator th_lo_mv]}]

    set cpu_blocks [expr {$cpu_blocks + [measure::figure $loop cpu_s] + [measure::figure $comparator cpu_s]}]
    foreach speed $speeds {
        dict set taus $speed [expr {1e-9 * [measure::figure $loop tau_p4_${speed}_ns]}]
        foreach {name x decisions} $transfer_runs {
            set run [model_decks::read_transfer [block_log transfer_[expr {$speed eq "fast" ? $name : "${name}_slow"}]] \
                [string length $decisions]]
            dict set run x $x
            dict set run decisions [string map {p {1 } z {0 } n {-1 }} $decisions]
            dict set transfers $speed $name $run
            set cpu_blocks [expr {$cpu_blocks + [dict get $run cpu]}]
        }
    }
} message]} {
    fail "block run figures: $message"
}

# rail range: the settled ratio over 3.6, 3.3 and 3.0 V, the share of a join from below and from
# above at 3.3 V, averaged, and the share missing after the divider turns on, each one track time
# after the join
if {$rail_runs && [catch {
    set rail [measure::read_figures [block_log rail_input]]
    set track_ns [measure::figure $rail track_ns]
    if {abs($track_ns - 7e9 * $tclk) > 0.01} {
        error "the tap is read $track_ns ns after the join, not seven phases"
    }
    set rail_fit [model_fit::rail_ratio [lmap level {36 33 30} {
        list [measure::figure $rail vrail_${level}_v] [measure::figure $rail tap_${level}_v]}]]
    foreach side {low high} {
        dict set rail_shares $side [model_fit::rail_share [measure::figure $rail ${side}_from_v] \
            [expr {1e-6 * [measure::figure $rail ${side}_left_uv]}] [measure::figure $rail ${side}_settled_v]]
    }
    set rail_settle [expr {([dict get $rail_shares low] + [dict get $rail_shares high]) / 2}]
    set rail_rise [model_fit::rail_rise [measure::figure $rail rise_from_v] \
        [expr {1e-6 * [measure::figure $rail rise_left_uv]}] [measure::figure $rail rise_settled_v] $rail_settle]
    set cpu_blocks [expr {$cpu_blocks + [measure::figure $rail cpu_s]}]
} message]} {
    fail "rail block figures: $message"
}

dict for {speed tau} $taus {
    if {$tau <= 0} {
        fail "the $speed time constant is $tau s"
    }
}
if {$noise_runs && ($output_noise <= 0 || $az_stored <= 0 || $az_ratio <= 0 || $az_ratio >= 1)} {
    fail "block figures out of range: output noise $output_noise V, stored auto-zero noise $az_stored V, gm ratio $az_ratio"
}

# sampling and bit-cycle transfer of each speed, from residues that are held long enough to settle;
# slewing in the large c9 p4 steps, the swing where c10 p4 drives past the rails
# linear settling starts after the switches have turned on (6 ns budget at ss_cold) and ends when
# the early groups open (0.5 ns before the edge); slewing is modelled on its own
foreach speed $speeds {
    set pairs {}
    set points {}
    set transfer_cm 0.0
    dict for {name run} [dict get $transfers $speed] {
        set transfer_cm [expr {max($transfer_cm, abs([dict get $run cm]))}]
        set held [dict get $run held]
        lappend pairs [list [expr {[dict get $run x] * $vref}] [lindex $held 0]]
        lappend points {*}[model_fit::run_points $held [dict get $run decisions] $vref]
    }
    set rise [dict get $transfers $speed rise]
    set fall [dict get $transfers $speed fall]
    set tau [dict get $taus $speed]
    set settle_time [expr {[dict get $periods $speed] - 6.5e-9}]
    if {[catch {
        set sampling [model_fit::sampling $pairs]
        set transfer [model_fit::transfer $points $vref]
        set slew [model_fit::slew [dict get $rise rise] [dict get $fall fall]]
    } message]} {
        fail "$speed transfer fit: $message"
    }

    # bound on the fractional code against the transistors: the model meets each held V0 within the
    # sampling fit's worst residual and each later residue within the transfer fit's, plus three times
    # its own settling error at the largest p4 step; an error in Vn reaches the code halved n times
    set settle_error [expr {abs(0.87 - [model_fit::settle 0.87 0.0 $tau $slew $settle_time])}]
    set cycle_error [expr {[dict get $transfer residual] + 3.0 * $settle_error}]

    dict set fits $speed [dict create sampling $sampling transfer $transfer slew $slew tau $tau \
        settle_time $settle_time transfer_cm $transfer_cm points [llength $points] \
        slew_rise [dict get $rise rise] slew_fall [expr {-[dict get $fall fall]}] \
        swing_hi [lindex [dict get $rise held] 10] swing_lo [lindex [dict get $fall held] 10] \
        residue_bound [model_fit::residue_bound [dict get $sampling residual] [lrepeat 10 $cycle_error] $vref]]
}

# noise: the kT/C of ch and three stored output samples a cycle, and the auto-zero's stored sample,
# an ota input offset for the whole conversion
if {$noise_runs} {
    set noise_ktc [model_fit::sampled_noise $temp $cap 0.0]
    set noise_rms [model_fit::sampled_noise $temp $cap $output_noise 3]
    set noise_cycles [expr {sqrt(max(0.0, $noise_rms * $noise_rms - $noise_ktc * $noise_ktc))}]
    set az_noise_rms [model_fit::az_noise $az_stored $az_ratio]
    set az_input [model_fit::offset_at_input $az_noise_rms]
}

# model runs
proc parameters {speed} {
    global fits vref th_hi th_lo seed periods
    set fit [dict get $fits $speed]
    set sampling [dict get $fit sampling]
    set transfer [dict get $fit transfer]
    return [list VREF $vref TH_HI $th_hi TH_LO $th_lo \
        SAMPLE_ERROR [dict get $sampling error] SAMPLE_OFFSET [dict get $sampling offset] \
        GAIN_ERROR [dict get $transfer gain] REF_ERROR [dict get $transfer reference] \
        CUBIC [dict get $transfer cubic] INPUT_CUBIC [dict get $transfer input_cubic] OFFSET [dict get $transfer offset] \
        FIRST_OFFSET [dict get $transfer first_offset] FIRST_GAIN [dict get $transfer first_gain] \
        SWING_HI [dict get $fit swing_hi] SWING_LO [dict get $fit swing_lo] \
        SLEW [expr {[dict get $fit slew] * 1e-9}] TAU [expr {[dict get $fit tau] * 1e9}] \
        SETTLE_TIME [expr {[dict get $fit settle_time] * 1e9}] \
        SEED $seed TCLK [expr {[dict get $periods $speed] * 1e9}]]
}

if {$cases_mode} {
    # convert's own dc inputs, noise-free, each speed with its own parameters
    set plan {}
    set rail_plans [expr {$rail_cases ? [lmap speed $speeds {string cat cases_ $speed}] : {}}]
    foreach speed $speeds {
        set inputs {}
        foreach case $cases {
            if {[lindex $case 1] eq $speed} {
                lappend inputs [lindex $case 0]
            }
        }
        lappend plan cases_$speed $speed $inputs 0.0 0.0
    }
} else {
    set overrange [lmap case [measure::read_cases [file join $root tests cases overrange_inputs.txt]] {lindex $case 0}]
    if {[catch {set rail_inputs [lmap case [measure::read_rail_cases [file join $root tests cases rail_inputs.txt]] {
            lindex $case 0}]} message]} {
        fail $message
    }
    set plan [list ramp fast [linearity::ramp 1024 64] 0.0 0.0 \
        sine fast [linearity::sine 4096 2039 -0.5] $noise_rms $az_noise_rms \
        overrange fast $overrange 0.0 0.0 \
        rail fast $rail_inputs 0.0 0.0]
    set rail_plans rail
}
# the ramp's 65,536 conversions run in a Verilator build of the model, which took 2 s where Icarus
# took 84 s, and 10 s to build; the other runs stay in Icarus. Both gave the same codes on the ramp
# (doc/failures.md), and tests/model_run.test.tcl compares the two builds on a stretch of ramp
# with every term of the model set
set runs {}
foreach {run speed inputs noise az_noise} $plan {
    set inputs_$run $inputs
    deck::write [file join $work model_${run}_inputs.txt] [join $inputs "\n"]
    set values [list {*}[parameters $speed] NOISE_RMS $noise AZ_NOISE_RMS $az_noise]
    if {$run in $rail_plans} {
        lappend values VCM $vcm RAIL_RATIO [dict get $rail_fit ratio] RAIL_SETTLE $rail_settle RAIL_RISE $rail_rise
    }
    if {[catch {set image [model_decks::build_model $root $work model_$run $values \
            [expr {$run eq "ramp" ? "verilator" : "icarus"}]]} message]} {
        fail "model build failed: $message"
    }
    lappend runs $run [open [list | {*}$image \
        +inputs=[file join $work model_${run}_inputs.txt] +codes=[file join $work model_${run}_codes.txt] \
        {*}[expr {$run ni {ramp sine} ? "+details=[file join $work model_${run}_details.txt]" : ""}] \
        {*}[expr {$run in $rail_plans ? "+rail" : ""}] 2>@1] r]
}
foreach {run channel} $runs {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        fail "model $run run failed: $message"
    }
    deck::write [file join $work model_$run.log] $text
    set expected [llength [set inputs_$run]]
    if {![regexp {conversions = (\d+)} $text -> count] || $count != $expected} {
        fail "model $run run made [expr {[info exists count] ? $count : 0}] of $expected conversions"
    }
    unset -nocomplain count
}

# codes, decisions and fractional codes of a run that wrote its details
proc details {run} {
    global work vref
    set result {}
    foreach line [split [string trim [deck::slurp [file join $work model_${run}_details.txt]]] "\n"] {
        if {[llength $line] != 13} {
            error "model $run detail line '$line' has no code, eleven decisions and a residue"
        }
        set code [lindex $line 0]
        set decisions [lrange $line 1 11]
        if {[measure::decisions_code $decisions] != $code} {
            error "model $run code $code is not [measure::decisions_code $decisions] of its decisions $decisions"
        }
        lappend result [list $code [measure::fractional_code [lrange $decisions 0 9] [lindex $line 12] $vref]]
    }
    return $result
}

if {$cases_mode} {
    # back in the order of the inputs
    if {[catch {
        foreach speed $speeds {
            set done_$speed [details cases_$speed]
        }
        set conversions {}
        foreach case $cases {
            set speed [lindex $case 1]
            lappend conversions [lindex [set done_$speed] 0]
            set done_$speed [lrange [set done_$speed] 1 end]
        }
    } message]} {
        fail $message
    }
} else {
    if {[catch {
        set ramp_codes [split [string trim [deck::slurp [file join $work model_ramp_codes.txt]]] "\n"]
        set sine_codes [split [string trim [deck::slurp [file join $work model_sine_codes.txt]]] "\n"]
        set dnl [linearity::dnl $inputs_ramp $ramp_codes 1024]
        set inl [linearity::inl $inputs_ramp $ramp_codes 1024]
        set dnl_lsb [linearity::worst $dnl]
        set missing_ends [linearity::missing_end_codes $ramp_codes 1024]
        if {$missing_ends > 0} {
            # a missing code has a dnl of -1, and the end-point dnl leaves out codes 0 and 1023
            set dnl_lsb [expr {max($dnl_lsb, 1.0)}]
        }
        set inl_lsb [linearity::worst $inl]
        set dnl_code [linearity::worst_index $dnl]
        set inl_code [linearity::worst_index $inl]
        set sndr_db [linearity::sndr_db $sine_codes 2039]
        set overrange_codes [lmap conversion [details overrange] {lindex $conversion 0}]
        set overrange_error [measure::worst_difference $overrange_codes [lmap x $inputs_overrange {measure::ideal_code $x}]]
        set rail_conversions [details rail]
        set rail_ideals [lmap vrail $inputs_rail {measure::rail_code $vrail $vcm $vref}]
        set rail_error [measure::worst_difference [lmap conversion $rail_conversions {lindex $conversion 0}] $rail_ideals]
    } message]} {
        fail "model figures: $message"
    }
}

# cpu of this script and of every run it waited for
exec true
set stat [deck::slurp /proc/self/stat]
set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
set ticks [exec getconf CLK_TCK]
set cpu [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]

# parameters, with the corner they were taken at; convert reads numbers only, so its own runs
# leave out the corner's name
if {!$cases_mode} {
    puts "corner = $corner"
}
puts "noise_seed = $seed"
if {$noise_runs} {
    puts [format "ota_gain_db = %.2f" $ota_gain_db]
}
puts [format "pm_p4_deg = %.2f" $pm_p4]
puts [format "lead_ns = %.3f" [expr {[dict get $timing lead] * 1e9}]]
puts [format "nonoverlap_ns = %.3f" [expr {[dict get $timing nonoverlap] * 1e9}]]
puts [format "off_edge_ns = %.3f" [expr {[dict get $timing off_edge] * 1e9}]]
puts [format "on_edge_ns = %.3f" [expr {[dict get $timing on_edge] * 1e9}]]
foreach speed $speeds {
    set fit [dict get $fits $speed]
    set sampling [dict get $fit sampling]
    set transfer [dict get $fit transfer]
    set suffix [expr {$speed eq "fast" ? "" : "_$speed"}]
    foreach {name value} [list \
        tau_ns [format %.3f [expr {[dict get $fit tau] * 1e9}]] \
        settle_time_ns [format %.2f [expr {[dict get $fit settle_time] * 1e9}]] \
        slew_rise_v_per_us [format %.1f [expr {[dict get $fit slew_rise] * 1e-6}]] \
        slew_fall_v_per_us [format %.1f [expr {[dict get $fit slew_fall] * 1e-6}]] \
        slew_v_per_us [format %.1f [expr {[dict get $fit slew] * 1e-6}]] \
        swing_hi_v [format %.4f [dict get $fit swing_hi]] \
        swing_lo_v [format %.4f [dict get $fit swing_lo]] \
        transfer_cm_mv [format %.2f [expr {[dict get $fit transfer_cm] * 1e3}]] \
        sample_error_ppm [format %.2f [expr {[dict get $sampling error] * 1e6}]] \
        sample_offset_uv [format %.2f [expr {[dict get $sampling offset] * 1e6}]] \
        sample_residual_uv [format %.2f [expr {[dict get $sampling residual] * 1e6}]] \
        gain_error_ppm [format %.2f [expr {[dict get $transfer gain] * 1e6}]] \
        ref_error_ppm [format %.2f [expr {[dict get $transfer reference] * 1e6}]] \
        cubic_at_1v_uv [format %.2f [expr {[dict get $transfer cubic] * 1e6}]] \
        input_cubic_at_1v_uv [format %.2f [expr {[dict get $transfer input_cubic] * 1e6}]] \
        offset_uv [format %.2f [expr {[dict get $transfer offset] * 1e6}]] \
        first_offset_uv [format %.2f [expr {[dict get $transfer first_offset] * 1e6}]] \
        first_gain_ppm [format %.2f [expr {[dict get $transfer first_gain] * 1e6}]] \
        transfer_residual_uv [format %.2f [expr {[dict get $transfer residual] * 1e6}]] \
        transfer_points [dict get $fit points] \
        residue_bound_lsb [format %.4f [dict get $fit residue_bound]]] {
        puts "$name$suffix = $value"
    }
}
puts [format "th_hi_mv = %.2f" [expr {$th_hi * 1e3}]]
puts [format "th_lo_mv = %.2f" [expr {$th_lo * 1e3}]]
if {$rail_runs} {
    puts [format "rail_ratio_error_ppm = %.2f" [expr {1e6 * ([dict get $rail_fit ratio] / 0.5 - 1)}]]
    puts [format "rail_ratio_residual_uv = %.2f" [expr {1e6 * [dict get $rail_fit residual]}]]
    puts [format "rail_settle_low_ppm = %.2f" [expr {1e6 * [dict get $rail_shares low]}]]
    puts [format "rail_settle_high_ppm = %.2f" [expr {1e6 * [dict get $rail_shares high]}]]
    puts [format "rail_settle_ppm = %.2f" [expr {1e6 * $rail_settle}]]
    # the largest step of a join is 0.65 V, ch at a residue of Vref against the tap at 3.0 V
    puts [format "rail_settle_lsb = %.4f" [expr {$rail_settle * 0.65 * 512 / $vref}]]
    puts [format "rail_rise_ppm = %.2f" [expr {1e6 * $rail_rise}]]
}
if {$noise_runs} {
    puts [format "noise_ktc_uv = %.2f" [expr {$noise_ktc * 1e6}]]
    puts [format "output_noise_uv = %.2f" [expr {$output_noise * 1e6}]]
    puts [format "noise_cycles_uv = %.2f" [expr {$noise_cycles * 1e6}]]
    puts [format "noise_uv = %.2f" [expr {$noise_rms * 1e6}]]
    puts [format "az_stored_uv = %.2f" [expr {$az_stored * 1e6}]]
    puts [format "az_gm_ratio = %.4f" $az_ratio]
    puts [format "az_noise_uv = %.2f" [expr {$az_noise_rms * 1e6}]]
    puts [format "az_input_uv = %.2f" [expr {$az_input * 1e6}]]
    puts [format "noise_total_uv = %.2f" [expr {1e6 * sqrt($noise_rms * $noise_rms + $az_input * $az_input)}]]
}

if {$cases_mode} {
    set index 0
    foreach conversion $conversions {
        puts "model_code_$index = [lindex $conversion 0]"
        puts [format "model_fraction_$index = %.4f" [lindex $conversion 1]]
        incr index
    }
} else {
    set index 0
    foreach code $overrange_codes {
        puts "overrange_code_$index = $code"
        incr index
    }
    puts [format "overrange_error_lsb = %g" $overrange_error]
    set index 0
    foreach vrail $inputs_rail conversion $rail_conversions ideal $rail_ideals {
        lassign $conversion code fraction
        puts "rail_input_$index $vrail V: code $code, ideal $ideal"
        puts "rail_code_$index = $code"
        puts [format "rail_fraction_$index = %.4f" $fraction]
        incr index
    }
    puts [format "rail_error_lsb = %g" $rail_error]
    puts [format "missing_end_codes = %d" $missing_ends]
    puts [format "dnl_code = %d" $dnl_code]
    puts [format "inl_transition = %d" $inl_code]
    puts [format "dnl_lsb = %.4f" $dnl_lsb]
    puts [format "inl_lsb = %.4f" $inl_lsb]
    puts [format "sndr_db = %.3f" $sndr_db]
}
puts [format "cpu_blocks_s = %.1f" $cpu_blocks]
puts [format "cpu_s = %.1f" $cpu]
