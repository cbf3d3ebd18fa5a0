# datasheet figures at each corner from a whole run's bench logs
source [file join [file dirname [info script]] .. scripts corner_table.tcl]
set corner_cases [file join [file dirname [info script]] cases]
set corner_runs [file join [file dirname [info script]] .. build tests corner_runs]

# a run folder as signoff leaves it, from tests/cases/corner_figures.txt; change replaces one
# figure's line at one corner, and drop leaves one log out
proc corner_run {name {change {}} {drop {}}} {
    global corner_cases corner_runs
    set run [file join $corner_runs $name]
    file delete -force $run
    set channel [open [file join $corner_cases corner_figures.txt] r]
    set logs [dict create]
    foreach line [split [read $channel] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lassign $line bench corner figure value
        set text "$figure = $value"
        if {[llength $change] == 3 && [lrange $change 0 1] eq [list $corner $figure]} {
            set text [lindex $change 2]
        }
        dict lappend logs "$bench $corner" $text
    }
    close $channel
    dict for {key lines} $logs {
        lassign $key bench corner
        if {$key eq $drop} {
            continue
        }
        set folder [file join $run spec $bench $corner]
        file mkdir $folder
        set log [expr {$bench in {ota phase} ? "run.log" : "command.log"}]
        set out [open [file join $folder $log] w]
        puts $out "ngspice output before the figures"
        puts $out [join $lines "\n"]
        close $out
    }
    return $run
}

proc corner_row {run name} {
    set lines [split [corner_table::table $run "a test run"] "\n"]
    set at [lsearch -exact $lines "   * - $name"]
    if {$at < 0} {
        error "no row $name"
    }
    return [lmap line [lrange $lines $at+1 $at+4] {string range $line 7 end}]
}

set corner_good [corner_run good]
check corner_columns {corner_row $corner_good "avdd power, 500 kS/s"} {1.1 1.2 1.3 1.4}
check corner_deck_log {corner_row $corner_good "early lead of the b-plate switches"} {13.1 13.2 13.3 13.4}
check corner_last_row {corner_row $corner_good "phase generator avdd power, 500 kS/s"} {15.1 15.2 15.3 15.4}
fails corner_garbled {corner_row [corner_run garbled {ss_hot wake_us {wake_us = nan}}] x} "*startup at ss_hot*wake_us*no number*"
fails corner_unparsed {corner_row [corner_run unparsed {ff_cold delay_ns {delay_ns is 4.4}}] x} "*phase at ff_cold printed no delay_ns*"
fails corner_missing_log {corner_row [corner_run missing {} {convert ss_cold}] x} "*no log of convert at ss_cold*"
fails corner_missing_run {corner_row [file join $corner_runs no_such_run] x} "*no log of*"
