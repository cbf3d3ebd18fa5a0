#!/usr/bin/env tclsh
# whole converter on two inputs of tests/cases, one mismatch sample a run

set root [pwd]
set case_file [file join $root tests cases offset_inputs.txt]
set with_model 0
source [file join $root benches convert.tcl]
