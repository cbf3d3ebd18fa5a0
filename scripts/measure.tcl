package provide snocycle::measure 1.0

namespace eval ::measure {
    namespace export *
}

# figures printed by ngspice or a bench as "name = value"
proc ::measure::read_figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name has no number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc ::measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [dict get $figures $name]
}

# ideal transfer of the specification, x = (vinp - vinn) / Vref
proc ::measure::ideal_code {x} {
    if {![string is double -strict $x]} {
        error "input '$x' is no number"
    }
    set code [expr {int(floor(512.0 * (1.0 + $x)))}]
    return [expr {min(1023, max(0, $code))}]
}

# code from sampled bit voltages, code0 first; a level near the middle is no bit
proc ::measure::bits_to_code {levels supply} {
    if {[llength $levels] != 10} {
        error "expected 10 code bits, got [llength $levels]"
    }
    if {![string is double -strict $supply] || $supply <= 0} {
        error "logic supply '$supply' is no positive number"
    }
    set code 0
    set weight 1
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "bit level '$level' is no number"
        }
        set share [expr {$level / $supply}]
        if {$share > 0.3 && $share < 0.7} {
            error "bit level $level V is neither 0 nor 1 at $supply V"
        }
        if {$share >= 0.7} {
            incr code $weight
        }
        set weight [expr {$weight * 2}]
    }
    return $code
}

# largest |a - b| over two equal lists
proc ::measure::worst_difference {measured expected} {
    if {[llength $measured] == 0} {
        error "no values to compare"
    }
    if {[llength $measured] != [llength $expected]} {
        error "[llength $measured] values against [llength $expected] expected"
    }
    set worst 0.0
    foreach a $measured b $expected {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "value '$a' or '$b' is no number"
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# settling error of one phase: output 35 ns in against the value held 400 ns
proc ::measure::settle_error_mv {at_window held} {
    foreach value [list $at_window $held] {
        if {![string is double -strict $value]} {
            error "settled value '$value' is no number"
        }
    }
    return [expr {1000.0 * abs($at_window - $held)}]
}

proc ::measure::power_mw {average_current_a supply_v} {
    if {![string is double -strict $average_current_a] || ![string is double -strict $supply_v]} {
        error "current '$average_current_a' or supply '$supply_v' is no number"
    }
    # a supply sources current, so ngspice reports it negative
    return [expr {1000.0 * abs($average_current_a) * $supply_v}]
}

# each input line: x speed, with speed fast or slow
proc ::measure::read_cases {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cases {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "case line '$line' is not 'input speed'"
        }
        lassign $line x speed
        if {![string is double -strict $x] || abs($x) >= 1.0} {
            error "case input '$x' is not inside full scale"
        }
        if {$speed ni {fast slow}} {
            error "case speed '$speed' is neither fast nor slow"
        }
        lappend cases [list $x $speed]
    }
    if {[llength $cases] == 0} {
        error "no cases in $path"
    }
    return $cases
}

# |a - b| as a share of |b|
proc ::measure::relative_difference {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} {
        error "value '$a' or '$b' is no number"
    }
    if {$b == 0} {
        error "reference value is zero"
    }
    return [expr {abs($a - $b) / abs($b)}]
}
