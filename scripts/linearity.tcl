package provide snocycle::linearity 1.0

namespace eval ::linearity {
    namespace export *
}

proc ::linearity::numbers {values what} {
    if {[llength $values] == 0} {
        error "no $what"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what value '$value' is no number"
        }
    }
}

# inputs of a ramp with per_code points a code over the full scale -1 to +1
proc ::linearity::ramp {levels per_code} {
    set points [expr {$levels * $per_code}]
    set step [expr {2.0 / $points}]
    set inputs {}
    for {set i 0} {$i < $points} {incr i} {
        lappend inputs [expr {-1.0 + ($i + 0.5) * $step}]
    }
    return $inputs
}

# inputs of a coherent sine, amplitude in dB of full scale
proc ::linearity::sine {points cycles dbfs} {
    set amplitude [expr {pow(10.0, $dbfs / 20.0)}]
    set inputs {}
    for {set n 0} {$n < $points} {incr n} {
        lappend inputs [expr {$amplitude * sin(2.0 * acos(-1.0) * $cycles * $n / $points)}]
    }
    return $inputs
}

# transition level T(k), k = 1 .. levels-1, from a rising ramp: midway between the last point
# below code k and the first point at or above it. A transition that the ramp passes before its
# first point is put there, and one that it never reaches at its last point, so that the codes
# missing at either end read as codes of no width
proc ::linearity::transitions {inputs codes levels} {
    numbers $inputs "ramp input"
    numbers $codes "code"
    if {[llength $inputs] != [llength $codes]} {
        error "[llength $codes] codes against [llength $inputs] ramp inputs"
    }
    set previous [lindex $inputs 0]
    foreach x [lrange $inputs 1 end] {
        if {$x <= $previous} {
            error "ramp input $x does not rise"
        }
        set previous $x
    }
    set levels_seen {}
    set next 1
    set last_input [lindex $inputs 0]
    foreach x $inputs code $codes {
        while {$next < $levels && $code >= $next} {
            lappend levels_seen [expr {0.5 * ($last_input + $x)}]
            incr next
        }
        set last_input $x
    }
    while {$next < $levels} {
        lappend levels_seen $last_input
        incr next
    }
    return $levels_seen
}

# codes 0 and levels-1 that a full-scale ramp never gives; the end-point dnl cannot show them
proc ::linearity::missing_end_codes {codes levels} {
    numbers $codes "code"
    set missing 0
    foreach end [list 0 [expr {$levels - 1}]] {
        if {$end ni $codes} {
            incr missing
        }
    }
    return $missing
}

# dnl of codes 1 .. levels-2 in LSB, from the end-point LSB
proc ::linearity::dnl {inputs codes levels} {
    set edges [transitions $inputs $codes $levels]
    set lsb [expr {([lindex $edges end] - [lindex $edges 0]) / ($levels - 2)}]
    if {$lsb <= 0} {
        error "transfer has no slope"
    }
    set result {}
    for {set k 0} {$k < $levels - 2} {incr k} {
        lappend result [expr {([lindex $edges $k+1] - [lindex $edges $k]) / $lsb - 1.0}]
    }
    return $result
}

# end-point inl of transitions 1 .. levels-1 in LSB
proc ::linearity::inl {inputs codes levels} {
    set edges [transitions $inputs $codes $levels]
    set first [lindex $edges 0]
    set lsb [expr {([lindex $edges end] - $first) / ($levels - 2)}]
    if {$lsb <= 0} {
        error "transfer has no slope"
    }
    set result {}
    set k 0
    foreach edge $edges {
        lappend result [expr {($edge - $first - $k * $lsb) / $lsb}]
        incr k
    }
    return $result
}

# largest magnitude; the first value of a list is its code 1 (dnl) or transition 1 (inl)
proc ::linearity::worst {values} {
    numbers $values "linearity"
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

proc ::linearity::worst_index {values} {
    numbers $values "linearity"
    set best 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return [expr {$best + 1}]
}

# signal bin against every other bin but dc, from a plain dft at the signal bin and the total power
proc ::linearity::sndr_db {codes cycles} {
    numbers $codes "code"
    set points [llength $codes]
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $points} {
        error "signal bin '$cycles' is not between dc and nyquist of $points points"
    }
    set mean 0.0
    foreach code $codes {
        set mean [expr {$mean + $code}]
    }
    set mean [expr {$mean / $points}]

    set total 0.0
    set re 0.0
    set im 0.0
    set w [expr {2.0 * acos(-1.0) * $cycles / $points}]
    set n 0
    foreach code $codes {
        set value [expr {$code - $mean}]
        set total [expr {$total + $value * $value}]
        set re [expr {$re + $value * cos($w * $n)}]
        set im [expr {$im - $value * sin($w * $n)}]
        incr n
    }
    set total [expr {$total / $points}]
    set signal [expr {2.0 * ($re * $re + $im * $im) / ($points * $points)}]
    set rest [expr {$total - $signal}]
    if {$signal <= 0 || $rest <= 0} {
        error "no signal or no noise in $points codes"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}
