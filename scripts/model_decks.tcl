package provide snocycle::model_decks 1.0

namespace eval ::model_decks {
    # request bits in the order that the logic's sequence module prints them
    variable groups {track ch_cm ch_out ch_sum c1_out c1_cm c1_sum c1_refp c1_refn c1_refcm c2_sum
        c2_out c2_cm idle az refresh sense strobe}
    # early groups switch a b plate or a summing node, and have no complement net
    variable early {ch_cm ch_sum c1_cm c1_sum c2_sum idle az}

    # bench switch drive where no timing run gives it, the phase bench at tt, half swing to half
    # swing: early groups open first, the others 0.76 ns later, and groups close 1.5 ns after the
    # last has opened; the pwl ramps take the full swing in off_edge and on_edge, through 50 ohm,
    # because the gate edges move the charge that the switches inject and with it the fitted offsets
    variable lead 0.76e-9
    variable off_edge 0.1e-9
    variable on_edge 0.5e-9
    variable nonoverlap 1.5e-9
}

# a project deck as signoff runs it: its title, then the corner's models and the cells, then its
# body; with until, the body ends at the first line that starts with it, the lines of control
# follow, and the deck prints its cpu time and ends there
proc ::model_decks::project {path root header netlist {until {}} {control {}}} {
    set lines [split [deck::expand $path $root] "\n"]
    set title [string trim [lindex $lines 0]]
    if {$title eq "" || [string index $title 0] in {. *}} {
        error "[file tail $path] has no title line"
    }
    set body [lrange $lines 1 end]
    if {$until ne ""} {
        set last -1
        foreach line $body {
            incr last
            if {[string first $until $line] == 0} {
                break
            }
        }
        if {[string first $until [lindex $body $last]] != 0} {
            error "[file tail $path] has no line '$until'"
        }
        set body [list {*}[lrange $body 0 [expr {$last - 1}]] {*}$control {*}[deck::cpu_lines] ".endc" ".end"]
    }
    return [join [list $title ".include $header" ".include $netlist" {*}$body] "\n"]
}

# a deck's text with the value of one .param changed; the deck must define it exactly once
proc ::model_decks::set_param {text name value} {
    set pattern "^(\\.param\\M.*\\s)$name=\\S+"
    set count [regsub -all -line -- $pattern $text "\\1$name=$value" changed]
    if {$count != 1} {
        error "the deck defines .param $name $count times, not once"
    }
    return $changed
}

# requests after rising clock edges 0 to last_edge, one string of bits an edge, from the logic
# itself with one decision (p, z or n) a strobe
proc ::model_decks::read_sequence {text last_edge} {
    set states {}
    foreach line [split $text "\n"] {
        if {[regexp {^edge (\d+) \d+ \d+ ([01]{18})$} $line -> k bits]} {
            if {$k != [llength $states]} {
                error "sequence line for edge $k follows [llength $states] edges"
            }
            lappend states $bits
        } elseif {[regexp {^error} $line]} {
            error "sequence: $line"
        }
    }
    if {[llength $states] != $last_edge + 1} {
        error "sequence has [llength $states] edges, not [expr {$last_edge + 1}]"
    }
    return $states
}

proc ::model_decks::sequence {root work decisions last_edge} {
    if {![regexp {^[pzn]+$} $decisions]} {
        error "decisions '$decisions' are not a string of p, z and n"
    }
    set image [file join $work model_sequence.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -s snocycle_model_sequence -o $image \
            [file join $root model snocycle_model.sv] [file join $root rtl snocycle_control.sv] 2>@1
    }
    return [read_sequence [exec vvp -n $image +decisions=$decisions +edges=$last_edge] $last_edge]
}

# builds the model's run module with the conversion logic and the parameters of values (name value
# ...) in work, by Icarus or Verilator, and returns the command that runs the image. Verilator
# builds on one thread and warns of nothing but the logic's compares of narrow counters with
# 32-bit constants, which any other warning stops
proc ::model_decks::build_model {root work name values simulator} {
    set sources [list [file join $root model snocycle_model.sv] [file join $root rtl snocycle_control.sv]]
    switch -- $simulator {
        icarus {
            set image [file join $work $name.vvp]
            set command [list iverilog -g2012 -s snocycle_model_run -o $image]
            foreach {parameter value} $values {
                lappend command -P snocycle_model_run.$parameter=$value
            }
            exec {*}$command {*}$sources 2>@1
            return [list vvp -n $image]
        }
        verilator {
            set folder [file join $work ${name}_verilator]
            file delete -force $folder
            set command [list verilator --binary --timing --build-jobs 1 -Wno-WIDTHEXPAND \
                --top-module snocycle_model_run -Mdir $folder -o $name]
            foreach {parameter value} $values {
                lappend command -G$parameter=$value
            }
            if {[catch {exec {*}$command {*}$sources 2>@1} message]} {
                error "verilator: [string range $message 0 2000]"
            }
            set image [file join $folder $name]
            if {![file executable $image]} {
                error "verilator left no image $image"
            }
            return [list $image]
        }
        default {
            error "simulator '$simulator' is not icarus or verilator"
        }
    }
}

# pwl sources for every group and complement, edge k at the k-th time of edges, with the early lead,
# nonoverlap, off_edge and on_edge of timing where it has them; strobe stays low
proc ::model_decks::group_sources {states edges vdd {timing {}}} {
    variable groups
    variable early
    foreach name {lead off_edge on_edge nonoverlap} {
        set $name [expr {[dict exists $timing $name] ? [dict get $timing $name] : [set [namespace current]::$name]}]
    }
    set close_after [expr {$lead + $off_edge / 2 + $nonoverlap - $on_edge / 2}]
    if {[llength $states] != [llength $edges]} {
        error "[llength $states] request states against [llength $edges] edge times"
    }
    set lines {}
    set index 0
    foreach group $groups {
        if {$group eq "strobe"} {
            incr index
            continue
        }
        set level [string index [lindex $states 0] $index]
        set points [list 0 [expr {$level * $vdd}]]
        foreach bits [lrange $states 1 end] t [lrange $edges 1 end] {
            set next [string index $bits $index]
            if {$next == $level} {
                continue
            }
            if {$next} {
                set start [expr {$t + $close_after}]
            } elseif {$group in $early} {
                set start $t
            } else {
                set start [expr {$t + $lead}]
            }
            set edge_time [expr {$next ? $on_edge : $off_edge}]
            lappend points $start [expr {$level * $vdd}] [expr {$start + $edge_time}] [expr {$next * $vdd}]
            set level $next
        }
        lappend lines "vg_$group ${group}_s 0 pwl([join $points { }])" "rg_$group ${group}_s $group 50"
        if {$group ni $early} {
            set complement {}
            foreach {t v} $points {
                lappend complement $t [expr {$vdd - $v}]
            }
            lappend lines "vg_${group}_b ${group}_b_s 0 pwl([join $complement { }])" "rg_${group}_b ${group}_b_s ${group}_b 50"
        }
        incr index
    }
    lappend lines "vg_strobe strobe_s 0 0" "rg_strobe strobe_s strobe 50" \
        "vg_strobe_b strobe_b_s 0 $vdd" "rg_strobe_b strobe_b_s strobe_b 50"
    return $lines
}

# the clock and the inputs of the request drivers (benches/drivers.inc) for the requests after each
# edge; the clock rises in 1 ns at every edge time and falls half a clock of operation later, and
# every request leaves its bridge, inverted for its driver, request_delay after the clock's half
# swing, with a 100 ps edge
proc ::model_decks::request_sources {states edges dvdd tclk request_delay} {
    variable groups
    if {[llength $states] != [llength $edges]} {
        error "[llength $states] request states against [llength $edges] edge times"
    }
    set clock [list 0 0]
    foreach t $edges {
        lappend clock $t 0 [expr {$t + 1e-9}] $dvdd [expr {$t + $tclk / 2}] $dvdd [expr {$t + $tclk / 2 + 1e-9}] 0
    }
    set lines [list "vclk_src clk_s 0 pwl([join $clock { }])"]
    set index 0
    foreach group $groups {
        set level [string index [lindex $states 0] $index]
        set points [list 0 [expr {(1 - $level) * $dvdd}]]
        foreach bits [lrange $states 1 end] t [lrange $edges 1 end] {
            set next [string index $bits $index]
            if {$next == $level} {
                continue
            }
            set start [expr {$t + 0.5e-9 + $request_delay}]
            lappend points $start [expr {(1 - $level) * $dvdd}] [expr {$start + 0.1e-9}] [expr {(1 - $next) * $dvdd}]
            set level $next
        }
        lappend lines "vr_$group ctl_${group}_a 0 pwl([join $points { }])"
        incr index
    }
    return $lines
}

# the switch groups that change at edge k of states, each with its new state (0 or 1); the strobe
# is left out, since the timing run leaves it low
proc ::model_decks::changed_groups {states k} {
    variable groups
    set changed {}
    set index 0
    foreach group $groups {
        set before [string index [lindex $states $k-1] $index]
        set after [string index [lindex $states $k] $index]
        incr index
        if {$group ne "strobe" && $before != $after} {
            lappend changed $group $after
        }
    }
    return $changed
}

# switch timing at the corner: the phase bench's circuit up to its control section, with its requests
# from pwl sources through the request drivers in place of the logic, over the transitions between
# states, which change at rising edges of the bench's own clock (edge k at k tclk, from k = 1)
proc ::model_decks::phase_timing {root header netlist states tclk vdd dvdd} {
    variable groups
    variable early
    set edges {}
    for {set k 0} {$k < [llength $states]} {incr k} {
        lappend edges [expr {$k * $tclk}]
    }
    set half [expr {$vdd / 2}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set control [list ".control" "tran 10p [expr {[lindex $edges end] + 12e-9}] 0 0.5n"]
    set printed {}
    for {set k 1} {$k < [llength $states]} {incr k} {
        set from [expr {[lindex $edges $k] + 0.5e-9}]
        set to [expr {$from + 12e-9}]
        foreach {group after} [changed_groups $states $k] {
            set rise [expr {$after ? "rise" : "fall"}]
            set fall [expr {$after ? "fall" : "rise"}]
            lappend control "meas tran n_${k}_$group when v($group)=$half $rise=1 from=$from to=$to"
            lappend printed n_${k}_$group
            if {$group ni $early} {
                lappend control "meas tran p_${k}_$group when v(${group}_b)=$half $fall=1 from=$from to=$to"
                lappend printed p_${k}_$group
            }
            lassign [expr {$after ? [list $low $high] : [list $high $low]}] start end
            lappend control "meas tran e_${k}_$group trig v($group) val=$start $rise=1 td=$from targ v($group) val=$end $rise=1 td=$from"
            lappend printed e_${k}_$group
        }
    }
    foreach name $printed {
        lappend control "print $name"
    }
    set text [project [file join $root benches phase.sp] $root $header $netlist ".control" $control]
    set pattern {(?n)^\.include\s+control\.inc\s*$}
    if {![regexp $pattern $text]} {
        error "phase.sp no longer includes control.inc, where the requests are driven"
    }
    set requests [lrange [request_sources $states $edges $dvdd $tclk 1.39e-9] 1 end]
    set drive [join [list \
        ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
        [deck::expand [file join $root benches drivers.inc] $root] {*}$requests] "\n"]
    return [regsub $pattern $text [string map {\\ \\\\ & \\&} $drive]]
}

# early lead, non-overlap and gate edges from the phase_timing figures, in s: the early lead is the least time
# from the last early group to open to the first normal gate to start opening, the non-overlap the
# least time from the last switch to open to the first to close, and each edge the mean 10 to 90 %
# time of the turning-off and of the turning-on nmos gates, stretched to the full swing of a pwl ramp
proc ::model_decks::read_timing {text states} {
    variable groups
    variable early
    set figures [measure::read_figures $text]
    set lead {}
    set nonoverlap {}
    set off_edges {}
    set on_edges {}
    for {set k 1} {$k < [llength $states]} {incr k} {
        set early_off {}
        set normal_off {}
        set last_off {}
        set first_on {}
        foreach {group after} [changed_groups $states $k] {
            set times [list [finite $figures n_${k}_$group]]
            if {$group ni $early} {
                lappend times [finite $figures p_${k}_$group]
            }
            set edge [expr {[finite $figures e_${k}_$group] / 0.8}]
            if {$after} {
                lappend first_on [tcl::mathfunc::min {*}$times]
                lappend on_edges $edge
            } else {
                lappend last_off [tcl::mathfunc::max {*}$times]
                lappend off_edges $edge
                if {$group in $early} {
                    lappend early_off [lindex $times 0]
                } else {
                    lappend normal_off [tcl::mathfunc::min {*}$times]
                }
            }
        }
        if {[llength $early_off] > 0 && [llength $normal_off] > 0} {
            lappend lead [expr {[tcl::mathfunc::min {*}$normal_off] - [tcl::mathfunc::max {*}$early_off]}]
        }
        if {[llength $last_off] > 0 && [llength $first_on] > 0} {
            lappend nonoverlap [expr {[tcl::mathfunc::min {*}$first_on] - [tcl::mathfunc::max {*}$last_off]}]
        }
    }
    foreach {name values} [list lead $lead nonoverlap $nonoverlap "turn-off edge" $off_edges "turn-on edge" $on_edges] {
        if {[llength $values] == 0} {
            error "the timing run has no $name"
        }
    }
    return [dict create lead [tcl::mathfunc::min {*}$lead] nonoverlap [tcl::mathfunc::min {*}$nonoverlap] \
        off_edge [expr {[::tcl::mathop::+ {*}$off_edges] / [llength $off_edges]}] \
        on_edge [expr {[::tcl::mathop::+ {*}$on_edges] / [llength $on_edges]}] \
        cpu [finite $figures cpu_s]]
}

# edge times: reset, the synchronisers, c11 and c0 p1 to p3 at the clock of operation, then every
# phase from c0 p4 on held for hold seconds, so that each transfer is settled
proc ::model_decks::edge_times {last_edge tclk first_held hold} {
    set times {}
    for {set k 0} {$k <= $last_edge} {incr k} {
        if {$k <= $first_held} {
            lappend times [expr {($k + 0.5) * $tclk}]
        } else {
            lappend times [expr {($first_held + 0.5) * $tclk + ($k - $first_held) * $hold}]
        }
    }
    return $times
}

# one conversion of the loop with bench-set decisions, up to the p4 of the last decision: the residue
# held at the end of c0 p4 and of each cn p4, the output common mode after c0 p4, and the steepest
# rise and fall of the output in c9 p4 once its switches have settled
# with drive bench the switch gates follow pwl sources with the early lead, non-overlap and edges of
# timing; with drive phase the phase generator makes them from the requests, through the conversion
# benches' request drivers, and the comparators strobe
proc ::model_decks::transfer {root header netlist x decisions states edges first_p4 vdd {drive bench} {dvdd 1.2} {tclk 41.6667e-9} {slow 0} {timing {}}} {
    set cycles [string length $decisions]
    if {[llength $edges] != $first_p4 + 4 * $cycles - 2} {
        error "[llength $edges] edges do not end the p4 of decision [expr {$cycles - 1}]"
    }
    if {$drive eq "bench"} {
        set outp outp
        set outn outn
        set circuit [list [deck::expand [file join $root benches transfer.inc] $root] \
            {*}[group_sources $states $edges $vdd $timing]]
    } elseif {$drive eq "phase"} {
        # the requests reach their pins about 1.5 ns after the clock's half swing, as in convert
        set outp xconverter.outp
        set outn xconverter.outn
        set circuit [list \
            ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
            [deck::expand [file join $root cells loop.sp] $root] \
            [deck::expand [file join $root cells snocycle.sp] $root] \
            [deck::expand [file join $root benches transfer_phase.inc] $root] \
            {*}[request_sources $states $edges $dvdd $tclk 1.39e-9]]
    } else {
        error "switch drive '$drive' is neither bench nor phase"
    }
    set control [list ".control" "save $outp $outn vcm" "tran 5n [lindex $edges end]" \
        "let out_diff = v($outp) - v($outn)" "let out_cm = (v($outp) + v($outn))/2 - v(vcm)" \
        "let slope = deriv(out_diff)"]
    set printed {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set k [expr {$first_p4 + 4 * $cycle}]
        set end [expr {[lindex $edges [expr {$k + 1}]] - 0.2e-9}]
        lappend control "meas tran held_$cycle find out_diff at=$end"
        lappend printed held_$cycle
        if {$cycle == 0} {
            lappend control "meas tran cm_c0 find out_cm at=$end"
            lappend printed cm_c0
        }
        if {$cycle == 9} {
            set from [expr {[lindex $edges $k] + 5e-9}]
            lappend control "meas tran slope_max max slope from=$from to=$end" \
                "meas tran slope_min min slope from=$from to=$end"
            lappend printed slope_max slope_min
        }
    }
    lappend control "print [join $printed { }]" {*}[deck::cpu_lines] ".endc" ".end"
    return [join [list "gain-of-two transfer, input $x, decisions $decisions[expr {$slow ? ", slow" : ""}]" \
        ".include $header" ".include $netlist" \
        "* without the shunt the operating point meets a singular matrix and needs gmin stepping" \
        ".option rshunt=1e12" \
        ".param vin_diff=$x slow_on=$slow" \
        {*}$circuit \
        {*}$control] "\n"]
}

# noise that the auto-zero leaves on its hold capacitors, from a .noise of the loop bench's circuit
# with every group held as in bits, c0 p2 for the last phase before az opens, where the ota sits in
# unity feedback through its aux pair; the bench's inductors set only the operating point
# klu must stay out of this deck, because ngspice's .noise fails with it
proc ::model_decks::az_noise {root header netlist bits} {
    variable groups
    set control [list ".control"]
    foreach group $groups bit [split $bits {}] {
        if {$group ne "strobe"} {
            lappend control "alter vs_$group dc=$bit"
        }
    }
    lappend control "noise v(azp,azn) vprp dec 20 1k 10g" \
        "let az_stored_uv = 1e6*onoise_total" \
        "print az_stored_uv"
    return [project [file join $root benches loop.sp] $root $header $netlist ".control" $control]
}

# a figure that is one finite number; ngspice prints nan where a vector was empty
proc ::model_decks::finite {figures name} {
    set value [measure::figure $figures $name]
    if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "figure $name has no number: '$value'"
    }
    return $value
}

# held residues, common mode and, where the run reaches c9, slopes of one transfer run, in V and V/s
proc ::model_decks::read_transfer {text cycles} {
    set figures [measure::read_figures $text]
    set held {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend held [finite $figures held_$cycle]
    }
    set run [dict create held $held cm [finite $figures cm_c0] cpu [finite $figures cpu_s]]
    if {$cycles > 9} {
        dict set run rise [finite $figures slope_max]
        dict set run fall [finite $figures slope_min]
    }
    return $run
}
