#!/usr/bin/env tclsh
# convert on the full-scale inputs at ss_hot and ff_cold, plain and with a solver setting;
# the setting passes only with equal codes and supply power within 0.5 %

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]

if {$argc == 0} {
    puts stderr "solver check: name the setting to try, as in make solver-check SOLVER=..."
    exit 1
}
set candidate [join $argv " "]
set cases [file join $root tests cases solver_inputs.txt]
set count [llength [measure::read_cases $cases]]
set log [file join $root build signoff snocycle.sim.convert spec convert]
set different 0

proc run_convert {corner solver} {
    global env cases log count root
    set env(SNOCYCLE_CASES) $cases
    set env(SNOCYCLE_SOLVER) $solver
    exec signoff sim signoff/snocycle.toml convert --corner $corner >@stdout 2>@stderr
    set figures [measure::read_figures [deck::slurp [file join $log $corner command.log]]]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [measure::figure $figures code_$index] [measure::figure $figures power_mw_$index]
    }
    return $result
}

foreach corner {ss_hot ff_cold} {
    set plain [run_convert $corner ""]
    set trial [run_convert $corner $candidate]
    foreach {code power} $plain {trial_code trial_power} $trial {
        set share [measure::relative_difference $trial_power $power]
        set verdict [expr {$code == $trial_code && $share <= 0.005 ? "same" : "different"}]
        puts [format "%s: code %d against %d, power %.4f against %.4f mW (%.3f %%), %s" \
            $corner $trial_code $code $trial_power $power [expr {100 * $share}] $verdict]
        if {$verdict ne "same"} {
            set different 1
        }
    }
}

if {$different} {
    puts "solver check: '$candidate' differs from the configuration's settings"
    exit 1
}
puts "solver check: '$candidate' gives the same codes and power"
