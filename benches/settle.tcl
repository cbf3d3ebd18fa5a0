#!/usr/bin/env tclsh
# gain-of-two settling: output 35 ns into p2, p3 and p4 of c1 and c2 against the same phase held 400 ns

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]

deck::require_env settle {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set dvdd $env(SIGNOFF_DVDD)
# signoff gives a command bench one core, so its runs go one at a time; more at once only add
# processes to a whole run that already keeps every core busy
set jobs [expr {[info exists env(SNOCYCLE_JOBS)] ? $env(SNOCYCLE_JOBS) : 1}]
set converter [deck::local_logic [deck::expand [file join $root benches converter.inc] $root] $root $work]

set tclk 41.6667e-9
set window 35e-9
set held 400e-9

# with reset released in the second clock, the reset and enable synchronisers and one whole c11 put
# c0 p1 at clock edge 11, so c1 p2 starts at edge 16 and c2 p2 at edge 20
set first_transfer 16
set phases {}
foreach {offset name} {0 c1_p2 1 c1_p3 2 c1_p4 4 c2_p2 5 c2_p3 6 c2_p4} {
    lappend phases [expr {$first_transfer + $offset}] $name
}
set last_edge [expr {$first_transfer + 7}]

# input, then d0 and d1 forced by the bench; 0.13 with d0 = +1 gives the largest p4 step
set inputs {0.93 +1 +1 0.13 +1 -1}

# every measured phase is held: the clock stays low after its first half until 400 ns, so one run
# gives both the output 35 ns in and the final value of each phase. The phase after a held one
# starts from a settled output rather than one 41.7 ns in, which moves its start by far less
# than the error measured
proc edge_times {} {
    global tclk held phases last_edge
    set times {}
    set t [expr {$tclk / 2}]
    for {set k 0} {$k <= $last_edge} {incr k} {
        lappend times $t
        set t [expr {$t + ([dict exists $phases $k] ? $held : $tclk)}]
    }
    return $times
}

proc edge_time {k} {
    return [lindex [edge_times] $k]
}

proc phase_length {k} {
    global tclk held phases
    return [expr {[dict exists $phases $k] ? $held : $tclk}]
}

# clock with 1 ns edges
proc clock_pwl {} {
    global tclk dvdd last_edge
    set points [list 0 0]
    for {set k 0} {$k <= $last_edge} {incr k} {
        set t [edge_time $k]
        lappend points $t 0 [expr {$t + 1e-9}] $dvdd
        lappend points [expr {$t + $tclk / 2}] $dvdd [expr {$t + $tclk / 2 + 1e-9}] 0
    }
    return "pwl([join $points { }])"
}

proc decision_levels {d} {
    global dvdd
    switch -- $d {
        +1 { return [list $dvdd $dvdd] }
        0 { return [list 0 $dvdd] }
        -1 { return [list 0 0] }
    }
    error "decision '$d' is not +1, 0 or -1"
}

proc decision_pwl {which d0 d1} {
    global first_transfer
    set index [expr {$which eq "hi" ? 0 : 1}]
    set before [lindex [decision_levels $d0] $index]
    set after [lindex [decision_levels $d1] $index]
    set t [edge_time [expr {$first_transfer + 1}]]
    return "pwl(0 $before $t $before [expr {$t + 1e-9}] $after)"
}

proc write_deck {path x d0 d1} {
    global converter dvdd tclk window phases last_edge
    set t_stop [edge_time $last_edge]
    set control [list "save v(xconverter.outp) v(xconverter.outn) v(c2_out_req)" \
        "tran 0.5n $t_stop" \
        "meas tran t_transfer when v(c2_out_req)=[expr {$dvdd / 2}] rise=1" \
        "let out = v(xconverter.outp) - v(xconverter.outn)"]
    foreach {k name} $phases {
        set t [edge_time $k]
        lappend control "meas tran out_$name find out at=[expr {$t + $window}]"
        lappend control "meas tran begin_$name find out at=[expr {$t - 0.5e-9}]"
        lappend control "meas tran held_$name find out at=[expr {$t + [phase_length $k] - 5e-9}]"
        lappend control "print out_$name begin_$name held_$name"
    }
    # the differential output for the datasheet's settling plot (make plots)
    lappend control "print t_transfer" "wrdata [file rootname [file tail $path]].dat out" {*}[deck::cpu_lines]
    deck::write $path [join [list \
        [deck::converter_top "settle input $x" $x $tclk 0] \
        "vclk_src clk_s 0 [clock_pwl]" \
        $converter \
        "vhi_src hi_s 0 [decision_pwl hi $d0 $d1]" \
        "rhi hi_s cmp_hi 50" \
        "vlo_src lo_s 0 [decision_pwl lo $d0 $d1]" \
        "rlo lo_s cmp_lo 50" \
        "* comparators strobe as in operation into the logic's input load" \
        "ccmphi cmp_hi_seen 0 5f" \
        "ccmplo cmp_lo_seen 0 5f" \
        [deck::converter_instance cmp_hi_seen cmp_lo_seen] \
        ".control" {*}$control ".endc" ".end"] "\n"]
}

set decks {}
set case 0
foreach {x d0 d1} $inputs {
    set deck [file join $work "settle_$case.sp"]
    write_deck $deck $x $d0 $d1
    lappend decks $deck
    incr case
}
cd $work
set failed [deck::run_all $decks $jobs]
cd $root
if {[llength $failed] > 0} {
    foreach deck $failed {
        puts stderr "settle: [file tail $deck] failed, see [file rootname $deck].log"
    }
    exit 1
}

set errors {}
set cpu 0.0
set case 0
foreach {x d0 d1} $inputs {
    set figures [measure::read_figures [deck::slurp [file join $work "settle_$case.log"]]]
    set transfer [measure::figure $figures t_transfer]
    set expected [edge_time $first_transfer]
    if {$transfer < $expected || $transfer > $expected + $tclk / 2} {
        puts stderr "settle: c1 p2 began at $transfer s, not after edge $first_transfer at $expected s"
        exit 1
    }
    foreach {k name} $phases {
        set final [measure::figure $figures held_$name]
        set error [measure::settle_error_mv [measure::figure $figures out_$name] $final]
        set step [expr {1000.0 * ($final - [measure::figure $figures begin_$name])}]
        puts [format "error_%d_%s_mv = %.4f" $case $name $error]
        puts [format "step_%d_%s_mv = %.1f" $case $name $step]
        lappend errors $error
    }
    set cpu [expr {$cpu + [measure::figure $figures cpu_s]}]
    incr case
}
puts [format "error_mv = %.4f" [tcl::mathfunc::max {*}$errors]]
puts [format "cpu_s = %.1f" $cpu]
