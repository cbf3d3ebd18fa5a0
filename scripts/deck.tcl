package provide snocycle::deck 1.0

namespace eval ::deck {}

# inline every '.include $ROOT/...' so that a deck written outside signoff finds the project's files
proc ::deck::expand {path root} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            lappend lines "* from $relative"
            lappend lines [expand [file join $root $relative] $root]
            continue
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return [join $lines "\n"]
}

proc ::deck::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc ::deck::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# runs ngspice on each deck, at most jobs at once; returns the decks whose run failed
proc ::deck::run_all {decks jobs} {
    set pending $decks
    set running [dict create]
    set failed {}
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && [dict size $running] < $jobs} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set log "[file rootname $deck].log"
            set pid [exec ngspice -b $deck >& $log &]
            dict set running $pid $deck
        }
        after 500
        foreach pid [dict keys $running] {
            if {[catch {exec kill -0 $pid}]} {
                set deck [dict get $running $pid]
                dict unset running $pid
                set log [slurp "[file rootname $deck].log"]
                if {[regexp -line {^Error|simulation\(s\) aborted|doAnalyses: TRAN:  Timestep too small} $log]} {
                    lappend failed $deck
                }
            }
        }
    }
    return $failed
}

# ngspice lowers the case of sim_args, so the logic is linked into the run folder and named there
proc ::deck::local_logic {text root work} {
    set built [file join $root build rtl snocycle_control.vvp]
    if {![file exists $built]} {
        error "the logic is not built: $built is missing (make rtl)"
    }
    set link [file join $work snocycle_control.vvp]
    if {![file exists $link]} {
        file link -symbolic $link $built
    }
    return [string map [list $built snocycle_control.vvp] $text]
}

# the run's settings from signoff; a bench without them cannot run
proc ::deck::require_env {bench names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "$bench: $name is not set"
            exit 1
        }
    }
}
