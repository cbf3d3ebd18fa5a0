#!/usr/bin/env tclsh
# reads the run's ngspice log and prints its analysis cpu time
set log [file join $env(SIGNOFF_DIR) run.log]
set channel [open $log r]
set text [read $channel]
close $channel
set total 0.0
set found 0
foreach {line seconds} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
    set total [expr {$total + $seconds}]
    incr found
}
if {!$found} {
    puts stderr "no analysis time in $log; the deck must end with 'rusage everything'"
    exit 1
}
puts [format "cpu_s = %.1f" $total]
