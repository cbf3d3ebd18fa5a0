# datasheet table from a whole run's values
set characteristics_script [file join [file dirname [info script]] .. scripts characteristics.tcl]
set characteristics_cases [file join [file dirname [info script]] cases]
set characteristics_out [file join [file dirname [info script]] .. build tests characteristics.rst]
file mkdir [file dirname $characteristics_out]

proc characteristics_row {csv name} {
    global characteristics_script characteristics_out
    exec tclsh $characteristics_script $csv "a test run" $characteristics_out
    set channel [open $characteristics_out r]
    set lines [split [read $channel] "\n"]
    close $channel
    set at [lsearch -exact $lines "   * - $name"]
    if {$at < 0} {
        error "no row $name"
    }
    return [lmap line [lrange $lines $at+1 $at+3] {string range $line 7 end}]
}

set good [file join $characteristics_cases characteristics_values.csv]
check characteristics_settling {characteristics_row $good "gain-of-two error 35 ns into a transfer phase"} {0.02 0.02 0.5}
check characteristics_margin {characteristics_row $good "phase margin, gain-of-two loop"} {69.5 73.2 73.2}
check characteristics_mismatch_no_typical {characteristics_row $good "SNDR, eight mismatch samples at tt"} {0.5 - 1.5}
fails characteristics_garbled {characteristics_row [file join $characteristics_cases characteristics_garbled.csv] DNL} "*no number*"
fails characteristics_missing_row {characteristics_row [file join $characteristics_cases characteristics_short.csv] DNL} "*startup is missing*"
fails characteristics_missing_file {characteristics_row [file join $characteristics_cases no_such.csv] DNL} "*cannot be read*"
check characteristics_ramp_step {characteristics_row $good "DNL, eight mismatch samples at tt"} {{≤ 1/64} - 0.5}
check characteristics_above_step {characteristics_row $good "INL"} {1.5 1.5 1.5}
check characteristics_rail_current {characteristics_row $good "divider current, rail high, vrail 3.6 V"} {33.7 33.7 37.8}
