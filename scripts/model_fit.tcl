package provide snocycle::model_fit 1.0

namespace eval ::model_fit {
    variable boltzmann 1.380649e-23
}

proc ::model_fit::numbers {values what} {
    if {[llength $values] == 0} {
        error "no $what"
    }
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "$what value '$value' is no number"
        }
    }
}

# least squares: the coefficients that best give each value from its row of regressors, by the
# normal equations and elimination with partial pivoting
proc ::model_fit::least_squares {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $values]} {
        error "[llength $rows] rows against [llength $values] values"
    }
    if {[llength $rows] < $count} {
        error "[llength $rows] points cannot fix $count coefficients"
    }
    numbers $values "fitted"
    foreach row $rows {
        if {[llength $row] != $count} {
            error "regressor rows differ in length"
        }
        numbers $row "regressor"
    }

    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend matrix [lappend line $sum]
    }

    set scale 0.0
    for {set i 0} {$i < $count} {incr i} {
        set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "the points do not fix coefficient $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {[lindex $matrix $i $count] / [lindex $matrix $i $i]}]
    }
    return $result
}

# largest |value - fit| over the points
proc ::model_fit::worst_residual {rows values coefficients} {
    set worst 0.0
    foreach row $rows value $values {
        set fit 0.0
        foreach x $row c $coefficients {
            set fit [expr {$fit + $x * $c}]
        }
        set worst [expr {max($worst, abs($value - $fit))}]
    }
    return $worst
}

# sampling from pairs of input and held output, both in V: V0 = (1 - error) Vin + offset
proc ::model_fit::sampling {pairs} {
    set rows {}
    set values {}
    foreach pair $pairs {
        lassign $pair vin v0
        numbers [list $vin $v0] "sampled"
        lappend rows [list [expr {-$vin}] 1.0]
        lappend values [expr {$v0 - $vin}]
    }
    set fit [least_squares $rows $values]
    return [dict create error [lindex $fit 0] offset [lindex $fit 1] \
        residual [worst_residual $rows $values $fit]]
}

# bit cycles from points {V(n-1) d Vn first}, in V with d = -1, 0 or 1 and first set in c1:
# Vn = (1 - gain) (2 V(n-1) - d vref) + reference d vref + cubic Vn^3 + offset
#      + first (first_offset + first_gain V(n-1)) + input_cubic V(n-1)^3
proc ::model_fit::transfer {points vref} {
    set rows {}
    set values {}
    set firsts 0
    foreach point $points {
        lassign $point v d vn first
        numbers [list $v $vn] "transfer"
        if {$d ni {-1 0 1} || $first ni {0 1}} {
            error "transfer point '$point' has no decision -1, 0 or 1 and first 0 or 1"
        }
        set ideal [expr {2.0 * $v - $d * $vref}]
        lappend rows [list [expr {-$ideal}] [expr {$d * $vref}] [expr {$vn * $vn * $vn}] 1.0 \
            [expr {double($first)}] [expr {$first * $v}] [expr {$v * $v * $v}]]
        lappend values [expr {$vn - $ideal}]
        incr firsts $first
    }
    if {$firsts == 0} {
        error "no transfer point is from c1"
    }
    set fit [least_squares $rows $values]
    lassign $fit gain reference cubic offset first_offset first_gain input_cubic
    return [dict create gain $gain reference $reference cubic $cubic offset $offset \
        first_offset $first_offset first_gain $first_gain input_cubic $input_cubic \
        residual [worst_residual $rows $values $fit]]
}

# transfer points {V(n-1) d Vn first} of one run, from the residues held in c0 to cn and the
# decisions d0 to d(n-1), where both residues lie within the reference
proc ::model_fit::run_points {held decisions vref} {
    numbers $held "held residue"
    if {[llength $decisions] < [llength $held] - 1} {
        error "[llength $decisions] decisions for [llength $held] held residues"
    }
    set points {}
    for {set n 1} {$n < [llength $held]} {incr n} {
        set v [lindex $held $n-1]
        set vn [lindex $held $n]
        if {abs($v) <= $vref && abs($vn) <= $vref} {
            lappend points [list $v [lindex $decisions $n-1] $vn [expr {$n == 1}]]
        }
    }
    return $points
}

# the slower of the steepest rise and the steepest fall, both in V/s
proc ::model_fit::slew {rise fall} {
    numbers [list $rise $fall] "slope"
    set slew [expr {min($rise, -$fall)}]
    if {$slew <= 0} {
        error "no slewing: the rise is $rise V/s and the fall $fall V/s"
    }
    return $slew
}

# output at the end of a phase, as the model settles it: slewing at slew V/s, then linear settling
# with tau until time
proc ::model_fit::settle {target start tau slew time} {
    numbers [list $target $start $tau $slew $time] "settling"
    if {$tau <= 0 || $slew <= 0} {
        error "tau $tau s or slew $slew V/s is not positive"
    }
    set step [expr {$target - $start}]
    set size [expr {abs($step)}]
    set sign [expr {$step < 0 ? -1.0 : 1.0}]
    if {$size <= $slew * $tau} {
        return [expr {$target - $sign * $size * exp(-$time / $tau)}]
    }
    set slewing [expr {$size / $slew - $tau}]
    if {$slewing >= $time} {
        return [expr {$start + $sign * $slew * $time}]
    }
    return [expr {$target - $sign * $slew * $tau * exp(-($time - $slewing) / $tau)}]
}

# input-referred noise of one conversion: the kT/C of ch on both sides, and the output noise that
# each of the samples a cycle stores (ch at the end of p1, c2 of p2, c1 of p3), which reaches the
# next residue once each and the input halved once a cycle (1/4 + 1/16 + ... = 1/3)
proc ::model_fit::sampled_noise {celsius cap output_noise {samples 3}} {
    variable boltzmann
    numbers [list $celsius $cap $output_noise $samples] "noise"
    if {$cap <= 0 || $output_noise < 0 || $samples < 1} {
        error "capacitance $cap F, output noise $output_noise V or $samples samples a cycle is out of range"
    }
    set kelvin [expr {$celsius + 273.15}]
    return [expr {sqrt(2.0 * $boltzmann * $kelvin / $cap + $samples * $output_noise * $output_noise / 3.0)}]
}

# the auto-zero's stored noise at the main input, through the ratio of the pairs' gm
proc ::model_fit::az_noise {stored ratio} {
    numbers [list $stored $ratio] "auto-zero noise"
    if {$stored < 0 || $ratio <= 0} {
        error "stored noise $stored V or gm ratio $ratio is out of range"
    }
    return [expr {$ratio * $stored}]
}

# an offset vos at the ota input puts V0 at Vin + vos and adds 2 vos to every residue after it, so
# it reaches the input as vos (1 + 2/2 + 2/4 + ... + 2/1024)
proc ::model_fit::offset_at_input {offset} {
    numbers [list $offset] "offset"
    set sum 1.0
    for {set n 1} {$n <= 10} {incr n} {
        set sum [expr {$sum + 2.0 / (1 << $n)}]
    }
    return [expr {$offset * $sum}]
}

# worst difference in LSB between the model's fractional code and the transistors', from the
# model's own error in V0 and in each of the ten residues after it: an error in Vn reaches V10
# doubled 10 - n times, and the fractional code is 512 (1 + x) for a residue 2^10 x Vref
proc ::model_fit::residue_bound {sample_error cycle_errors vref} {
    numbers [list $sample_error $vref {*}$cycle_errors] "error bound"
    if {[llength $cycle_errors] != 10} {
        error "expected 10 cycle errors, got [llength $cycle_errors]"
    }
    set sum [expr {abs($sample_error)}]
    set weight 0.5
    foreach error $cycle_errors {
        set sum [expr {$sum + $weight * abs($error)}]
        set weight [expr {$weight / 2}]
    }
    return [expr {512.0 * $sum / $vref}]
}

# the rail divider's ratio from pairs of vrail and settled tap, both in V: tap = ratio vrail, by
# least squares through zero, with the worst residual
proc ::model_fit::rail_ratio {pairs} {
    set rows {}
    set values {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "rail pair '$pair' is not vrail and tap"
        }
        lassign $pair vrail tap
        numbers [list $vrail $tap] "rail"
        if {$vrail <= 0} {
            error "vrail $vrail V is not positive"
        }
        lappend rows [list $vrail]
        lappend values $tap
    }
    set fit [least_squares $rows $values]
    return [dict create ratio [lindex $fit 0] residual [worst_residual $rows $values $fit]]
}

# share of a step still left one track time after ch joins the tap, from the level that ch joined
# from, what was left of the step then and the settled level, in V: left = share (from - settled)
proc ::model_fit::rail_share {from left settled} {
    numbers [list $from $left $settled] "tap settling"
    set step [expr {$from - $settled}]
    if {abs($step) < 1e-3} {
        error "the tap joined from $from V, within 1 mV of its settled $settled V"
    }
    set share [expr {$left / $step}]
    if {abs($share) >= 1} {
        error "the tap kept $left V of a $step V step"
    }
    return $share
}

# share of the tap's level still missing one track time after the divider turns on with ch joined,
# once ch's own step is taken out with the share of a join:
# left = share (from - settled) - rise settled
proc ::model_fit::rail_rise {from left settled share} {
    numbers [list $from $left $settled $share] "tap rise"
    if {$settled < 0.1} {
        error "the tap settled at $settled V, so the divider did not turn on"
    }
    set rise [expr {($share * ($from - $settled) - $left) / $settled}]
    if {abs($rise) >= 1} {
        error "the tap is $left V from its settled $settled V"
    }
    return $rise
}
