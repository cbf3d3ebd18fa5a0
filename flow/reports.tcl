package provide snocycle::reports 1.0
package require json

namespace eval ::reports {
    namespace export *
}

proc ::reports::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) <= 1e6}} finite] || !$finite} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# violations in 5_route_drc.rpt, which must agree with the router's metric in 5_2_route.json
proc ::reports::route_violations {report metrics} {
    set violations [regexp -all -line {^\s*violation type:} $report]
    if {[catch {json::json2dict $metrics} values] ||
        [catch {dict exists $values detailedroute__route__drc_errors} found]} {
        error "route metrics are not a JSON object"
    }
    if {!$found} {
        error "route metrics have no detailedroute__route__drc_errors"
    }
    set metric [dict get $values detailedroute__route__drc_errors]
    if {![string is integer -strict $metric] || $metric != $violations} {
        error "route violations: metric '$metric', report $violations"
    }
    return $violations
}

# slack and request lines of 6_snocycle.rpt, as flow/report.tcl writes them
proc ::reports::read_timing {text} {
    set slack {}
    set arrival {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^slack (slow|fast) (setup|hold) (\S+) \S+$} $line -> corner check value]} {
            if {[dict exists $slack $corner $check]} {
                error "second $check slack at the $corner corner: $line"
            }
            dict set slack $corner $check [number $value "$corner $check slack"]
        } elseif {[regexp {^request (\S+) max (\S+) min (\S+)$} $line -> port latest earliest]} {
            if {[dict exists $arrival $port]} {
                error "second arrival for $port: $line"
            }
            dict set arrival $port [list [number $latest "$port arrival"] [number $earliest "$port arrival"]]
        } else {
            error "unparsed line: $line"
        }
    }
    return [dict create slack $slack arrival $arrival]
}

proc ::reports::worst_slack {timing corner} {
    foreach check {setup hold} {
        if {![dict exists $timing slack $corner $check]} {
            error "no $check slack at the $corner corner"
        }
    }
    return [expr {min([dict get $timing slack $corner setup], [dict get $timing slack $corner hold])}]
}

# latest and earliest arrival over exactly the given request outputs
proc ::reports::request_arrivals {timing requests} {
    set arrival [dict get $timing arrival]
    if {[llength $requests] == 0 || [lsort [dict keys $arrival]] ne [lsort $requests]} {
        error "arrivals for [lsort [dict keys $arrival]], not for the [llength $requests] requests"
    }
    set latest [tcl::mathfunc::max {*}[lmap {port times} $arrival {lindex $times 0}]]
    set earliest [tcl::mathfunc::min {*}[lmap {port times} $arrival {lindex $times 1}]]
    return [list $latest $earliest]
}

# the single 'name = value' line of a testbench's log
proc ::reports::figure {text name} {
    set lines [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" $text]
    if {[llength $lines] != 2} {
        error "[expr {[llength $lines] / 2}] lines '$name = N', not one"
    }
    return [number [lindex $lines 1] $name]
}

# a count of failures, a whole number from zero
proc ::reports::count {text name} {
    set value [figure $text $name]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name is not a count: '$value'"
    }
    return $value
}

# reset-to-output delays of the fast and the slow corner; a delay of zero means that no delay
# was annotated
proc ::reports::reset_delays {fast slow} {
    set name reset_to_output_ns
    set fast [figure $fast $name]
    set slow [figure $slow $name]
    if {$fast <= 0.0 || $slow <= 0.0} {
        error "$name is $fast at the fast corner and $slow at the slow one, not above zero"
    }
    if {$slow <= $fast} {
        error "$name is $slow at the slow corner, not above the fast corner's $fast"
    }
    return [list $fast $slow]
}

# children's user and system seconds from the two lines of bash's times
proc ::reports::cpu_seconds {output} {
    set lines [split [string trim $output] \n]
    if {[llength $lines] != 2 ||
        ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines 1] -> um us sm ss] ||
        ![string is double -strict $us] || ![string is double -strict $ss]} {
        error "unparsed CPU times: $output"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}
