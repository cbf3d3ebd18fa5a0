#!/usr/bin/env tclsh
# whole converter on the input of tests/cases/offset_inputs.txt, one mismatch sample a run

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts conversion.tcl]

conversion::run offset [file join $root tests cases offset_inputs.txt] 0
