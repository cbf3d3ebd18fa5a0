#!/usr/bin/env tclsh
# one conversion after en has been low for 100 us (2400 clocks at 24 MHz), as the first after en rises

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts conversion.tcl]

conversion::run pause [file join $root tests cases pause_inputs.txt] 0 2396
