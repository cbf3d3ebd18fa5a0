#!/usr/bin/env tclsh

set root [pwd]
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

set sources [list [file join $root model snocycle_model.sv] [file join $root rtl snocycle_control.sv]]
set figures {}
foreach {top figure} {snocycle_tb failures reset_tb reset_unknowns} {
    set image [file join $build $top.vvp]
    if {[catch {exec iverilog -g2012 -s $top -o $image [file join $root tb $top.sv] {*}$sources 2>@1} message]} {
        fail "$top does not build: $message"
    }
    if {[catch {exec vvp -n $image} text]} {
        fail "$top run failed: $text"
    }
    set channel [open [file join $build $top.log] w]
    puts $channel $text
    close $channel
    set lines [regexp -all -inline -line "^$figure = (\\d+)\$" $text]
    if {[llength $lines] != 2} {
        fail "$top printed no single '$figure = N' line, see [file join $build $top.log]"
    }
    lappend figures $figure [lindex $lines 1]
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
