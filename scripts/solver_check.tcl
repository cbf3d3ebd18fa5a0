#!/usr/bin/env tclsh
# convert on the full-scale inputs at ss_hot and ff_cold, once from the merged netlists with the
# setting named and once from Magic's own extraction at the configuration's settings alone; the
# setting passes only with equal codes, supply power within 0.5 %, the settled residue at the end
# of every p4 within 0.2 mV referred to the input, and fractional codes within 0.02 LSB

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]

if {$argc == 0} {
    puts stderr "solver check: name the setting to try, as in make solver-check SOLVER=..."
    exit 1
}
set candidate [join $argv " "]
regsub -all {[^A-Za-z0-9]+} $candidate _ tag
set cases [file join $root tests cases solver_inputs.txt]
set count [llength [measure::read_cases $cases]]
set power_share 0.005
set residue_mv 0.2
set fraction_lsb 0.02

proc run_convert {config corner solver name} {
    global env cases count root
    set out [file join $root build signoff solver_$name]
    set env(SNOCYCLE_CASES) $cases
    set env(SNOCYCLE_SOLVER) $solver
    set env(SNOCYCLE_MODEL) 0
    # signoff sim exits non-zero here for the rows that need the model, so the figures decide
    catch {exec signoff sim $config convert --corner $corner --samples 0 --out $out >@stdout 2>@stderr}
    if {[catch {
        set figures [measure::read_figures [deck::slurp [file join $out spec convert $corner command.log]]]
        measure::figure $figures code_error_lsb
    } message]} {
        puts stderr "solver check: convert at $corner ($name) gave no figures: $message"
        exit 1
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set settled [lmap cycle {0 1 2 3 4 5 6 7 8 9 10} {measure::figure $figures settled_${index}_${cycle}_mv}]
        lappend result [list [measure::figure $figures code_$index] [measure::figure $figures power_mw_$index] \
            [measure::figure $figures fraction_$index] $settled]
    }
    lappend result [measure::figure $figures cpu_s]
    return $result
}

set different 0
foreach corner {ss_hot ff_cold} {
    set plain [run_convert studies/plain.toml $corner plain ${tag}_plain_$corner]
    set trial [run_convert signoff/snocycle.toml $corner $candidate ${tag}_$corner]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $plain $index] code power fraction settled
        lassign [lindex $trial $index] trial_code trial_power trial_fraction trial_settled
        set share [measure::relative_difference $trial_power $power]
        set referred [measure::referred_difference $trial_settled $settled]
        set fraction_diff [expr {abs($trial_fraction - $fraction)}]
        set same [expr {$code == $trial_code && $share <= $power_share && $referred <= $residue_mv
            && $fraction_diff <= $fraction_lsb}]
        puts [format "%s input %d: code %d against %d, power %.4f against %.4f mW (%.3f %%), settled residues within %.4f mV at the input, fractional code within %.4f LSB, %s" \
            $corner $index $trial_code $code $trial_power $power [expr {100 * $share}] $referred $fraction_diff \
            [expr {$same ? "same" : "different"}]]
        if {!$same} {
            set different 1
        }
    }
    puts [format "%s: cpu %.1f s plain, %.1f s with '%s'" $corner [lindex $plain end] [lindex $trial end] $candidate]
}

if {$different} {
    puts "solver check: '$candidate' with merged fingers differs from plain extraction at the configuration's settings"
    exit 1
}
puts "solver check: '$candidate' with merged fingers gives the same codes, power and residues as plain extraction"
