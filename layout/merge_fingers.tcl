# Magic gives every finger a device of its own, which nearly triples the PSP instances
# that a conversion simulates. Fingers on the same four nets (drain and source in either
# order) with the same model and length become one device with ng set to their count and
# w, ad, as, pd and ps summed. Every other line, each parasitic capacitor among them, is kept.
#
#   tclsh layout/merge_fingers.tcl EXTRACTED MERGED

namespace eval ::merge {}

proc ::merge::number {text} {
    set units {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa unit]} {
        error "'$text' is no number"
    }
    if {![string is double -strict $mantissa]} {
        error "'$text' is no number"
    }
    if {$unit eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $units [string tolower $unit]]}]
}

proc ::merge::is_mos {model} {
    return [regexp {^sg13_(hv_|lv_)?(nmos|pmos)$} $model]
}

# netlist text in, merged netlist text out
proc ::merge::netlist {text} {
    set lines {}
    set groups [dict create]
    set order {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+"} {
            error "continuation lines are not expected: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]] || ![is_mos [lindex $words 5]]} {
            lappend lines [list text $line]
            continue
        }
        lassign $words name drain gate source body model
        set params [dict create ng 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "unexpected word '$word' in $name"
            }
            dict set params [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$name has no $key"
            }
        }
        foreach key {ad as pd ps} {
            if {![dict exists $params $key]} {
                dict set params $key 0
            }
        }
        set others [dict remove $params w l ng ad as pd ps]
        set key [list $model [number [dict get $params l]] $gate $body \
            [lsort [list $drain $source]] [lsort -stride 2 $others]]
        set swapped 0
        if {[dict exists $groups $key]} {
            set group [dict get $groups $key]
            set swapped [expr {$drain ne [dict get $group drain]}]
        } else {
            set group [dict create name $name drain $drain gate $gate source $source body $body \
                model $model l [dict get $params l] others $others ng 0 w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend order $key
            lappend lines [list device $key]
        }
        dict incr group ng [dict get $params ng]
        dict set group w [expr {[dict get $group w] + [number [dict get $params w]]}]
        foreach {mine theirs} [expr {$swapped ? {ad as as ad pd ps ps pd} : {ad ad as as pd pd ps ps}}] {
            dict set group $mine [expr {[dict get $group $mine] + [number [dict get $params $theirs]]}]
        }
        dict set groups $key $group
    }

    set out {}
    foreach entry $lines {
        lassign $entry kind value
        if {$kind eq "text"} {
            lappend out $value
            continue
        }
        set group [dict get $groups $value]
        set extra [lmap {key item} [dict get $group others] {format "%s=%s" $key $item}]
        lappend out [join [list [dict get $group name] [dict get $group drain] [dict get $group gate] \
            [dict get $group source] [dict get $group body] [dict get $group model] \
            [format "w=%.6gu" [expr {[dict get $group w] * 1e6}]] "l=[dict get $group l]" \
            "ng=[dict get $group ng]" \
            [format "ad=%.6gp" [expr {[dict get $group ad] * 1e12}]] \
            [format "as=%.6gp" [expr {[dict get $group as] * 1e12}]] \
            [format "pd=%.6gu" [expr {[dict get $group pd] * 1e6}]] \
            [format "ps=%.6gu" [expr {[dict get $group ps] * 1e6}]] {*}$extra] " "]
    }
    return [join $out "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
        exit 1
    }
    lassign $argv source target
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt } $text]} {
        puts stderr "merge: $source holds no subcircuit"
        exit 1
    }
    if {[catch {set merged [::merge::netlist $text]} message]} {
        puts stderr "merge: $source: $message"
        exit 1
    }
    set channel [open $target w]
    puts -nonewline $channel "* merged fingers, written by layout/merge_fingers.tcl from $source\n$merged"
    close $channel
}
