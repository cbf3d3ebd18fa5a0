#!/usr/bin/env tclsh
# rail readings of the whole converter with its logic, one ngspice run per input, and the
# divider's currents from a run of the rail_input bench at the same corner

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts conversion.tcl]
source [file join $root scripts model_decks.tcl]

proc fail {message} {
    puts stderr "rail: $message"
    exit 1
}

deck::require_env rail {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
set work $env(SIGNOFF_DIR)
set cases [expr {[info exists env(SNOCYCLE_RAIL_CASES)] ? $env(SNOCYCLE_RAIL_CASES) : [file join $root tests cases rail_inputs.txt]}]

# tt converts every input, the other corners the first only
if {[catch {set inputs [measure::read_rail_cases $cases]} message]} {
    fail $message
}
if {$env(SIGNOFF_CORNER) ne "tt"} {
    set inputs [lrange $inputs 0 0]
}
set corner_cases [file join $work rail_cases.txt]
deck::write $corner_cases [join $inputs "\n"]

# divider currents
set block_deck [file join $work rail_input.sp]
if {[catch {
    deck::write $block_deck [model_decks::project [file join $root benches rail_input.sp] $root \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
} message]} {
    fail "rail_input deck: $message"
}
cd $work
set failed [deck::run_all [list $block_deck] 1]
cd $root
if {[llength $failed] > 0} {
    fail "the rail_input run failed, see [file rootname $block_deck].log"
}
if {[catch {
    set block [measure::read_figures [deck::slurp "[file rootname $block_deck].log"]]
    set on_ua [measure::figure $block rail_on_ua]
    set off_ua [measure::figure $block rail_off_ua]
    set block_cpu [measure::figure $block cpu_s]
} message]} {
    fail "rail_input figures: $message, see [file rootname $block_deck].log"
}
puts [format "rail_on_ua = %.3f" $on_ua]
puts [format "rail_off_ua = %.5f" $off_ua]

conversion::run rail $corner_cases 1 0 1 $block_cpu
