#!/usr/bin/env tclsh
# whole converter with its logic on the dc inputs of tests/cases, one ngspice run per input

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts conversion.tcl]

set cases [expr {[info exists env(SNOCYCLE_CASES)] ? $env(SNOCYCLE_CASES) : [file join $root tests cases convert_inputs.txt]}]
conversion::run convert $cases 1
