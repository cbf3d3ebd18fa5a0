#!/usr/bin/env tclsh
# whole converter on the input of tests/cases/offset_inputs.txt, one mismatch sample a run

set root [pwd]
set case_file [file join $root tests cases offset_inputs.txt]
set with_model 0
source [file join $root benches convert.tcl]
