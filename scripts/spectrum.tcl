package provide snocycle::spectrum 1.0

namespace eval ::spectrum {}

# power of each bin 0 .. n/2 of a real record, in dB against the largest bin but dc, from a
# radix-2 fft after the mean is taken off
proc ::spectrum::bins_db {values} {
    set n [llength $values]
    if {$n < 4 || ($n & ($n - 1)) != 0} {
        error "a record of $n points is no power of two"
    }
    set mean 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sample '$value' is no number"
        }
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $n}]

    # bit-reversed order
    set bits [expr {int(round(log($n) / log(2)))}]
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set k 0} {$k < $n} {incr k} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($k >> $b) & 1)}]
        }
        lset re $reversed [expr {[lindex $values $k] - $mean}]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos(-2.0 * $pi * $j / $size)}]
            set wi [expr {sin(-2.0 * $pi * $j / $size)}]
            for {set k $j} {$k < $n} {incr k $size} {
                set m [expr {$k + $half}]
                set ar [lindex $re $m]
                set ai [lindex $im $m]
                set tr [expr {$wr * $ar - $wi * $ai}]
                set ti [expr {$wr * $ai + $wi * $ar}]
                set br [lindex $re $k]
                set bi [lindex $im $k]
                lset re $m [expr {$br - $tr}]
                lset im $m [expr {$bi - $ti}]
                lset re $k [expr {$br + $tr}]
                lset im $k [expr {$bi + $ti}]
            }
        }
    }

    set powers {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend powers [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    set top [tcl::mathfunc::max {*}[lrange $powers 1 end]]
    if {$top <= 0} {
        error "the record holds no signal"
    }
    return [lmap power $powers {expr {$power > 0 ? 10.0 * log10($power / $top) : -400.0}}]
}
