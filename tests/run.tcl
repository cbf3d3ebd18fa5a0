#!/usr/bin/env tclsh
# runs every tests/*.test.tcl; names listed in tests/misses are known misses and do not fail the run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set passed 0
set failed 0
set missed {}
set known {}
if {[file exists [file join $root tests misses]]} {
    set channel [open [file join $root tests misses] r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend known [lindex $line 0]
        }
    }
    close $channel
}

proc record {name ok detail} {
    global passed failed missed known
    if {$ok} {
        incr passed
        return
    }
    if {$name in $known} {
        lappend missed $name
        puts "MISS $name: $detail"
        return
    }
    incr failed
    puts "FAIL $name: $detail"
}

proc check {name script expected {tolerance 0}} {
    if {[catch {uplevel #0 $script} result]} {
        record $name 0 "error: $result"
        return
    }
    if {[string is double -strict $expected] && [string is double -strict $result]} {
        set ok [expr {abs($result - $expected) <= $tolerance}]
    } else {
        set ok [expr {$result eq $expected}]
    }
    record $name $ok "got '$result', expected '$expected'"
}

proc fails {name script pattern} {
    if {![catch {uplevel #0 $script} result]} {
        record $name 0 "no error, got '$result'"
        return
    }
    record $name [string match -nocase $pattern $result] "error '$result' does not match '$pattern'"
}

foreach file [lsort [glob -directory [file join $root tests] *.test.tcl]] {
    source $file
}

if {[llength $missed] > 0} {
    puts "known misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
