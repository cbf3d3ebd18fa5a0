# the ports of the logic, in the order of rtl/snocycle_control.sv, against the routed wrapper, the
# d_cosim instance of the benches and the flow's pin placement

proc port_text {path} {
    set channel [open [file join $::root $path]]
    set text [read $channel]
    close $channel
    return $text
}

# direction and name of every port bit, a bus from its highest bit
proc port_list {text} {
    set ports {}
    set pattern {^\s*(input|output)\s+logic\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*,?\s*$}
    foreach {- direction high low name} [regexp -all -inline -line $pattern $text] {
        if {$high eq ""} {
            lappend ports [list $direction $name]
            continue
        }
        for {set bit $high} {$bit >= $low} {incr bit -1} {
            lappend ports [list $direction $name\[$bit\]]
        }
    }
    return $ports
}

# the two node lists of the d_cosim instance actl, continuation lines joined
proc port_cosim {text} {
    regsub -all {\n\+} $text { } text
    if {![regexp -line {^actl\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+ctl_logic\s*$} $text -> inputs outputs]} {
        error "no d_cosim instance actl"
    }
    return [list [join $inputs] [join $outputs]]
}

# the node of each port bit in control.inc: ctl_ and the name, without _req and the bus brackets
proc port_nodes {ports direction} {
    set nodes {}
    foreach port $ports {
        if {[lindex $port 0] eq $direction} {
            lappend nodes ctl_[string map {_req {} \[ {} \] {}} [lindex $port 1]]
        }
    }
    return [join $nodes]
}

set rtl_ports [port_list [port_text rtl/snocycle_control.sv]]
set cosim [port_cosim [port_text benches/control.inc]]
check ports_rtl_count {llength $rtl_ports} 37
check ports_rtl_rail {lsearch -exact $rtl_ports {input rail}} 4
check ports_rtl_rail_sel {lsearch -exact $rtl_ports {output rail_sel}} 25
check ports_wrapper {port_list [port_text tb/gate_control.sv]} $rtl_ports
check ports_cosim_inputs {lindex $cosim 0} [port_nodes $rtl_ports input]
check ports_cosim_outputs {lindex $cosim 1} [port_nodes $rtl_ports output]
fails ports_cosim_missing {port_cosim "actl \[a b\]"} "*no d_cosim instance actl*"

# every port is placed by exactly one constraint of flow/pins.tcl
set pins {}
foreach {- names} [regexp -all -inline {\-pin_names\s+\{([^\}]*)\}} [port_text flow/pins.tcl]] {
    lappend pins {*}$names
}
check ports_pins {lsort $pins} [lsort [lmap port $rtl_ports {lindex $port 1}]]
