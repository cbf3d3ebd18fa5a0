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

# ideal code of the rail range, whose divider halves vrail against vcm
proc ::measure::rail_code {vrail vcm vref} {
    foreach value [list $vrail $vcm $vref] {
        if {![string is double -strict $value]} {
            error "rail value '$value' is no number"
        }
    }
    if {$vref <= 0} {
        error "reference $vref is not positive"
    }
    return [ideal_code [expr {($vrail / 2.0 - $vcm) / $vref}]]
}

# nominal vcm and Vref of the bench sources, against which the benches judge a rail code
proc ::measure::nominal {root} {
    set channel [open [file join $root benches sources.inc] r]
    set text [read $channel]
    close $channel
    foreach name {vrefp_dc vrefn_dc vcm_dc} {
        if {![regexp -line "^\\.param\\M.*\\s$name=(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "benches/sources.inc gives no value of $name"
        }
        set $name $value
    }
    return [list $vcm_dc [expr {$vrefp_dc - $vrefn_dc}]]
}

# the lines of a case file that are neither blank nor comments, trimmed
proc ::measure::case_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    return $lines
}

# each rail input line: vrail in volts and speed, within the pin's 0 to 3.63 V
proc ::measure::read_rail_cases {path} {
    set cases {}
    foreach line [case_lines $path] {
        if {[llength $line] != 2} {
            error "rail case line '$line' is not 'vrail_volts speed'"
        }
        lassign $line vrail speed
        if {![string is double -strict $vrail] || $vrail < 0.0 || $vrail > 3.63} {
            error "rail case '$vrail' is no voltage from 0 to 3.63 V"
        }
        if {$speed ni {fast slow}} {
            error "rail case speed '$speed' is neither fast nor slow"
        }
        lappend cases [list $vrail $speed]
    }
    if {[llength $cases] == 0} {
        error "no rail cases in $path"
    }
    return $cases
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

# each input line: x speed, and for an input beyond full scale its clipped ideal code
proc ::measure::read_cases {path} {
    set cases {}
    foreach line [case_lines $path] {
        if {[llength $line] ni {2 3}} {
            error "case line '$line' is not 'input speed' or 'input speed code'"
        }
        lassign $line x speed code
        if {![string is double -strict $x] || abs($x) > 1.5} {
            error "case input '$x' is no number within 1.5 of full scale"
        }
        if {$speed ni {fast slow}} {
            error "case speed '$speed' is neither fast nor slow"
        }
        if {$code eq "" && abs($x) >= 1.0} {
            error "case input '$x' lies beyond full scale and names no clipped code"
        }
        if {$code ne "" && $code ne [ideal_code $x]} {
            error "case input '$x' names code '$code', not its ideal code [ideal_code $x]"
        }
        lappend cases [list $x $speed]
    }
    if {[llength $cases] == 0} {
        error "no cases in $path"
    }
    return $cases
}

# decision of the two comparator levels, as the logic takes them: +1 above the high
# threshold, -1 below the low one
proc ::measure::decision {high low supply} {
    foreach level [list $high $low] {
        if {![string is double -strict $level]} {
            error "comparator level '$level' is no number"
        }
        set share [expr {$level / $supply}]
        if {$share > 0.3 && $share < 0.7} {
            error "comparator level $level V is neither 0 nor 1 at $supply V"
        }
    }
    set high [expr {$high / $supply >= 0.7}]
    set low [expr {$low / $supply >= 0.7}]
    if {$high} {
        return 1
    }
    return [expr {$low ? 0 : -1}]
}

# code before rounding, (sum of d_i 2^(10-i) for i = 0 to 9 + 2 V10 / Vref + 2048) / 4, with V10 the
# residue held at the end of c10 p4, from which d10 is decided
proc ::measure::fractional_code {decisions residue vref} {
    if {[llength $decisions] != 10} {
        error "expected 10 decisions, got [llength $decisions]"
    }
    if {![string is double -strict $residue] || ![string is double -strict $vref] || $vref <= 0} {
        error "residue '$residue' or reference '$vref' is no number"
    }
    set sum 0
    set weight 1024
    foreach d $decisions {
        if {$d ni {-1 0 1}} {
            error "decision '$d' is not -1, 0 or 1"
        }
        incr sum [expr {$d * $weight}]
        set weight [expr {$weight / 2}]
    }
    return [expr {($sum + 2.0 * $residue / $vref + 2048.0) / 4.0}]
}

# the code that the logic makes of its eleven decisions, d0 first
proc ::measure::decisions_code {decisions} {
    if {[llength $decisions] != 11} {
        error "expected 11 decisions, got [llength $decisions]"
    }
    set acc 0
    foreach d $decisions {
        if {$d ni {-1 0 1}} {
            error "decision '$d' is not -1, 0 or 1"
        }
        set acc [expr {2 * $acc + $d}]
    }
    return [expr {min(1023, max(0, ($acc + 2048) >> 2))}]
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

# largest |a_n - b_n| / 2^n over two lists of residues from cycle 0 on, as the difference at the
# input, since the loop doubles a residue every cycle
proc ::measure::referred_difference {measured expected} {
    worst_difference $measured $expected
    set worst 0.0
    set cycle 0
    foreach a $measured b $expected {
        set worst [expr {max($worst, abs($a - $b) / 2.0 ** $cycle)}]
        incr cycle
    }
    return $worst
}
