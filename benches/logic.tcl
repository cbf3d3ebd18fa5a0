#!/usr/bin/env tclsh

set root [pwd]
source [file join $root flow reports.tcl]
set build [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : [file join $root build tb]}]
file mkdir $build

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# runs a command and returns its output, with the CPU time of its children (bash's times) added
# to ::cpu
set cpu 0.0
proc timed {args} {
    set script {"$@" 2>&1; status=$?; times; exit $status}
    set failed [catch {exec bash -c $script run {*}$args} output]
    set lines [split $output \n]
    set text [join [lrange $lines 0 end-2] \n]
    if {[catch {reports::cpu_seconds [join [lrange $lines end-1 end] \n]} seconds]} {
        return -code error $output
    }
    if {$failed} {
        return -code error $text
    }
    set ::cpu [expr {$::cpu + $seconds}]
    return $text
}

set sources [list [file join $root model snocycle_model.sv] [file join $root rtl snocycle_control.sv]]
set figures {}
foreach {top figure} {snocycle_tb failures reset_tb reset_unknowns} {
    set image [file join $build $top.vvp]
    if {[catch {timed iverilog -g2012 -s $top -o $image [file join $root tb $top.sv] {*}$sources} message]} {
        fail "$top does not build: $message"
    }
    if {[catch {timed vvp -n $image} text]} {
        fail "$top run failed: $text"
    }
    set channel [open [file join $build $top.log] w]
    puts $channel $text
    close $channel
    if {[catch {reports::count $text $figure} value]} {
        fail "$top: $value, see [file join $build $top.log]"
    }
    lappend figures $figure $value
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
puts [format "cpu_s = %.1f" $cpu]
