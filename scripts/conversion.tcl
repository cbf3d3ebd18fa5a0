package provide snocycle::conversion 1.0

namespace eval ::conversion {}

# reset and the synchronisers take seven clocks, then one whole conversion from c11; c0 p4
# starts at clock edge 14, cn p4 at edge 14 + 4n, and valid rises at edge 56
set ::conversion::clocks_to_stop 57
set ::conversion::window_start 7
set ::conversion::window_clocks 48
set ::conversion::first_p4 14

proc ::conversion::period {speed} {
    return [expr {$speed eq "fast" ? 41.6667e-9 : 333.333e-9}]
}

# the transient's step, which is also its largest time step: 2 ns at 500 kS/s, 4 ns at 62.5 kS/s;
# the clock edges set the steps near them, and 1 ns gave the same codes and residues at more cost
# (doc/failures.md)
proc ::conversion::step {speed} {
    return [expr {$speed eq "fast" ? "2n" : "4n"}]
}

# time of rising clock edge k; the bench clock starts half a period late
proc ::conversion::edge {k tclk} {
    return [expr {($k + 0.5) * $tclk}]
}

# a pause of en low before the conversion moves every edge by as many clocks, and must be a
# multiple of four so that the phase counter meets en as it does without a pause; en then
# rises half a clock before edge 4 + pause, where the synchroniser first takes it
# with rail set, x is vrail in volts and the sensor pins sit at vcm; ch tracks them until rail_sel
# rises at the start of c11, so they set the level from which the first rail sample joins the tap,
# and the model's rail cases start from the same level
proc ::conversion::deck {path x speed converter {pause 0} {rail 0}} {
    global env
    variable clocks_to_stop
    variable window_start
    variable window_clocks
    variable first_p4
    if {$pause % 4 != 0} {
        error "a pause of $pause clocks is no multiple of four"
    }
    set dvdd $env(SIGNOFF_DVDD)
    set tclk [period $speed]
    set p4 [expr {$first_p4 + $pause}]
    set start [expr {$window_start + $pause}]
    set t_stop [expr {($clocks_to_stop + $pause) * $tclk}]
    set t_from [edge $start $tclk]
    set t_to [edge [expr {$start + $window_clocks}] $tclk]
    set t_after [expr {(40 + $pause) * $tclk}]
    set nodes [list v(valid) v(xconverter.outp) v(xconverter.outn) v(vcm) v(cmp_hi) v(cmp_lo) v(clk) v(c2_out_req) \
        v(xconverter.taph) v(xconverter.tapl) v(vrefp) v(vrefn)]
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend nodes "v(code$bit)"
    }

    set control [list \
        ".control" \
        "save i(vavdd) i(vdvdd) i(vrail_src) [join $nodes { }]" \
        "tran [step $speed] $t_stop" \
        "meas tran avdd_current avg i(vavdd) from=$t_from to=$t_to" \
        "meas tran dvdd_current avg i(vdvdd) from=$t_from to=$t_to" \
        "meas tran rail_current avg i(vrail_src) from=$t_from to=$t_to" \
        "let out_cm = (v(xconverter.outp) + v(xconverter.outn))/2 - v(vcm)" \
        "let out_diff = v(xconverter.outp) - v(xconverter.outn)" \
        "let threshold_error = v(xconverter.taph) - v(xconverter.tapl) - (v(vrefp) - v(vrefn))/4"]

    # the common mode and the residue just before each strobe, which kicks both; the decisions
    # just before the edge that ends each p4, where the logic takes them
    for {set cycle 0} {$cycle <= 10} {incr cycle} {
        set strobe [expr {[edge [expr {$p4 + 4 * $cycle}] $tclk] + $tclk / 2 - 0.5e-9}]
        set end [expr {[edge [expr {$p4 + 4 * $cycle + 1}] $tclk] - 1e-9}]
        lappend control \
            "meas tran residue_$cycle find out_diff at=$strobe" \
            "meas tran hi_$cycle find v(cmp_hi) at=$end" \
            "meas tran lo_$cycle find v(cmp_lo) at=$end"
        if {$cycle == 0} {
            lappend control "meas tran cm_c0 find out_cm at=$strobe" \
                "meas tran threshold_c0 find threshold_error at=$strobe"
        }
        lappend control "meas tran settled_$cycle find out_diff at=$end"
    }

    # requests against the clk pin: c2_out rises at the edge that starts c1 p2
    set request_edge [expr {$p4 + 2}]
    lappend control \
        "meas tran t_clock when v(clk)=[expr {$dvdd / 2}] rise=[expr {$request_edge + 1}]" \
        "meas tran t_request when v(c2_out_req)=[expr {$dvdd / 2}] rise=1" \
        "let request_delay_ns = 1e9*(t_request - t_clock)" \
        "let cm_c0_mv = 1000*cm_c0" \
        "meas tran t_valid when v(valid)=[expr {$dvdd / 2}] rise=1 from=$t_after" \
        "let t_read = t_valid + 2n"
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend control [format "meas tran bit%d find v(code%d) at=\$&t_read" $bit $bit]
    }
    set printed [list cm_c0_mv threshold_c0 avdd_current dvdd_current rail_current t_valid request_delay_ns]
    for {set cycle 0} {$cycle <= 10} {incr cycle} {
        lappend printed residue_$cycle settled_$cycle hi_$cycle lo_$cycle
    }
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend printed bit$bit
    }
    lappend control "print [join $printed { }]" {*}[deck::cpu_lines] ".endc" ".end"

    if {$rail} {
        set title "rail input $x V $speed"
        set sensor 0.0
        set vrail $x
    } else {
        set title "convert input $x $speed"
        set sensor $x
        set vrail 3.3
    }
    deck::write $path [join [list \
        [deck::converter_top $title $sensor $tclk [expr {$speed eq {slow}}] \
            [expr {$pause > 0 ? ($pause + 4) * $tclk : 1e-9}] $rail $vrail] \
        "vclk_src clk_s 0 pulse(0 $dvdd [expr {$tclk / 2}] 1n 1n [expr {$tclk / 2 - 1e-9}] $tclk)" \
        $converter \
        [deck::converter_instance cmp_hi cmp_lo] \
        {*}$control] "\n"]
}

# figures of one conversion log as a dict: code, power, cpu, cm_c0, request, decisions, residues
# before each strobe, settled residues at the end of each p4, and held, the residue held in c10 p4
proc ::conversion::read_run {log vdd dvdd} {
    set figures [measure::read_figures $log]
    set levels [lmap bit {0 1 2 3 4 5 6 7 8 9} {measure::figure $figures "bit$bit"}]
    set decisions {}
    set residues {}
    set settled {}
    for {set cycle 0} {$cycle <= 10} {incr cycle} {
        lappend decisions [measure::decision [measure::figure $figures hi_$cycle] \
            [measure::figure $figures lo_$cycle] $dvdd]
        lappend residues [measure::figure $figures residue_$cycle]
        lappend settled [measure::figure $figures settled_$cycle]
    }
    return [dict create \
        code [measure::bits_to_code $levels $dvdd] \
        power [measure::power_mw [measure::figure $figures avdd_current] $vdd] \
        rail_ua [expr {-1e6 * [measure::figure $figures rail_current]}] \
        dvdd_power [measure::power_mw [measure::figure $figures dvdd_current] $dvdd] \
        cpu [measure::figure $figures cpu_s] \
        cm_c0 [measure::figure $figures cm_c0_mv] \
        threshold [measure::figure $figures threshold_c0] \
        request [measure::figure $figures request_delay_ns] \
        decisions $decisions \
        residues $residues \
        settled $settled \
        held [lindex $settled end]]
}

# runs the whole converter on every input of case_file and prints its figures; with_model also
# runs the model on the same inputs. With rail set the inputs are rail voltages, converted with
# the rail pin high, and the rail figures are named for it; the printed cpu_s includes
# cpu_before, the caller's own runs. Returns 0 or exits on a failure
proc ::conversion::run {bench case_file with_model {pause 0} {rail 0} {cpu_before 0.0}} {
    global env
    set root [pwd]
    deck::require_env $bench {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD}
    set work $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set dvdd $env(SIGNOFF_DVDD)
    # signoff gives a command bench one core; two conversions at a time keep a whole run's four
    # corners of convert at eight ngspice runs beside the other benches instead of sixteen
    set jobs [expr {[info exists env(SNOCYCLE_JOBS)] ? $env(SNOCYCLE_JOBS) : 2}]
    if {[catch {
        set cases [expr {$rail ? [measure::read_rail_cases $case_file] : [measure::read_cases $case_file]}]
        lassign [measure::nominal $root] vcm vref
    } message]} {
        puts stderr "$bench: $message"
        exit 1
    }
    set prefix [expr {$rail ? "rail_" : ""}]

    if {[info exists env(SNOCYCLE_MODEL)] && $env(SNOCYCLE_MODEL) eq "0"} {
        set with_model 0
    }
    set converter [deck::local_logic [deck::expand [file join $root benches converter.inc] $root] $root $work]

    set decks {}
    set index 0
    foreach case $cases {
        lassign $case x speed
        set deck [file join $work "${bench}_$index.sp"]
        deck $deck $x $speed $converter $pause $rail
        lappend decks $deck
        incr index
    }
    cd $work
    set failed [deck::run_all $decks $jobs]
    cd $root

    set codes {}
    set ideals {}
    set fractions {}
    set power_fast {}
    set power_slow {}
    set dvdd_fast {}
    set dvdd_slow {}
    set requests {}
    set cpu_total $cpu_before
    set cpu_fast 0.0
    set cm_c0_worst 0.0
    set threshold_worst 0.0
    set broken 0
    set index 0
    foreach case $cases deck $decks {
        lassign $case x speed
        set log_path "[file rootname $deck].log"
        if {$deck in $failed || [catch {
            set run [read_run [deck::slurp $log_path] $vdd $dvdd]
            set decisions [dict get $run decisions]
            if {[measure::decisions_code $decisions] != [dict get $run code]} {
                error "the decisions read before each edge give code [measure::decisions_code $decisions],\
                    the logic gave [dict get $run code]"
            }
            set fraction [measure::fractional_code [lrange $decisions 0 9] [dict get $run held] 1.0]
        } message]} {
            puts stderr "$bench: input $x ($speed) failed: [expr {[info exists message] ? $message : {simulation error}}],\
                see $log_path"
            set broken 1
            incr index
            continue
        }
        set code [dict get $run code]
        set ideal [expr {$rail ? [measure::rail_code $x $vcm $vref] : [measure::ideal_code $x]}]
        puts "input_$index $x $speed: code $code, ideal $ideal, decisions [join $decisions { }]"
        puts "code_$index = $code"
        puts [format "fraction_$index = %.4f" $fraction]
        puts [format "cm_c0_mv_$index = %.2f" [dict get $run cm_c0]]
        puts [format "threshold_c0_mv_$index = %.2f" [expr {1000.0 * [dict get $run threshold]}]]
        puts [format "power_mw_$index = %.4f" [dict get $run power]]
        puts [format "rail_current_ua_$index = %.4f" [dict get $run rail_ua]]
        foreach residue [dict get $run residues] settled [dict get $run settled] cycle {0 1 2 3 4 5 6 7 8 9 10} {
            puts [format "residue_%d_%d_mv = %.3f" $index $cycle [expr {1000.0 * $residue}]]
            puts [format "settled_%d_%d_mv = %.4f" $index $cycle [expr {1000.0 * $settled}]]
        }
        set cm_c0_worst [expr {max($cm_c0_worst, abs([dict get $run cm_c0]))}]
        set threshold_worst [expr {max($threshold_worst, abs(1000.0 * [dict get $run threshold]))}]
        lappend codes $code
        lappend ideals $ideal
        lappend fractions $fraction
        lappend power_[set speed] [dict get $run power]
        lappend dvdd_[set speed] [dict get $run dvdd_power]
        lappend requests [dict get $run request]
        set cpu [dict get $run cpu]
        set cpu_total [expr {$cpu_total + $cpu}]
        if {$speed eq "fast"} {
            set cpu_fast [expr {max($cpu_fast, $cpu)}]
        }
        incr index
    }
    if {$broken} {
        exit 1
    }

    puts [format "[expr {$rail ? "rail_error_lsb" : "code_error_lsb"}] = %g" [measure::worst_difference $codes $ideals]]
    puts [format "cm_c0_worst_mv = %.2f" $cm_c0_worst]
    puts [format "threshold_error_mv = %.2f" $threshold_worst]
    puts [format "request_delay_ns = %.3f" [tcl::mathfunc::max {*}$requests]]
    puts [format "cpu_conversion_s = %.1f" $cpu_fast]
    if {[llength $power_fast] > 0} {
        puts [format "power_fast_mw = %.3f" [tcl::mathfunc::max {*}$power_fast]]
    }
    if {[llength $power_slow] > 0} {
        puts [format "power_slow_mw = %.3f" [tcl::mathfunc::max {*}$power_slow]]
    }
    # dvdd feeds the level shifters, the comparators' outputs and the bench's request drivers
    foreach speed {fast slow} {
        if {[llength [set dvdd_$speed]] > 0} {
            puts [format "dvdd_${speed}_mw = %.4f" [tcl::mathfunc::max {*}[set dvdd_$speed]]]
        }
    }
    if {!$with_model} {
        puts [format "cpu_s = %.1f" $cpu_total]
        return
    }

    # the model on the same inputs, with its own block runs at this corner
    set model_dir [file join $work model]
    file mkdir $model_dir
    set model_log [file join $model_dir model.log]
    if {[catch {
        exec env SIGNOFF_DIR=$model_dir SNOCYCLE_MODEL_INPUTS=$case_file SNOCYCLE_MODEL_RAIL=$rail \
            tclsh [file join $root benches model.tcl] > $model_log 2>@1
    } message]} {
        puts stderr "$bench: the model run failed: $message, see $model_log"
        exit 1
    }
    if {[catch {
        set model_figures [measure::read_figures [deck::slurp $model_log]]
        set model_codes {}
        set model_fractions {}
        for {set index 0} {$index < [llength $cases]} {incr index} {
            lappend model_codes [measure::figure $model_figures model_code_$index]
            lappend model_fractions [measure::figure $model_figures model_fraction_$index]
        }
        set model_cpu [measure::figure $model_figures cpu_s]
    } message]} {
        puts stderr "$bench: the model run printed no usable figures: $message, see $model_log"
        exit 1
    }
    set index 0
    foreach code $model_codes fraction $model_fractions {
        puts "model_code_$index = $code"
        puts [format "model_fraction_$index = %.4f" $fraction]
        incr index
    }
    puts [format "${prefix}model_diff_lsb = %g" [measure::worst_difference $model_codes $codes]]
    puts [format "${prefix}residue_diff_lsb = %.4f" [measure::worst_difference $model_fractions $fractions]]
    puts [format "cpu_s = %.1f" [expr {$cpu_total + $model_cpu}]]
}
