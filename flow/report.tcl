# run by the flow after its final report, with the routed parasitics read, for flow/run.tcl

set report [open [file join $::env(REPORTS_DIR) 6_snocycle.rpt] w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set worst ""
        foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
            set slack [get_property $path slack]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
                set endpoint [get_full_name [get_property $path endpoint]]
            }
        }
        if {$worst ne ""} {
            puts $report "slack $corner $check $worst $endpoint"
        }
    }
}
foreach port [get_ports *_req] {
    set line "request [get_full_name $port]"
    foreach delay {max min} {
        set path [find_timing_paths -to $port -path_delay $delay -scenes slow]
        if {[llength $path] != 1} {
            error "no single $delay path to [get_full_name $port]"
        }
        append line " $delay [get_property [lindex [get_property $path points] end] arrival]"
    }
    puts $report $line
}
close $report

# The SDF carries the asynchronous clear arcs, which the timing above leaves out, so that the
# gate-level reset test sees rst_n reach the outputs as late as on chip. With the arcs in the
# timing, the clear paths from rst_n would take the requests' output delay on top of their
# max_delay, and those launched by the clock cannot happen (a synchroniser flip-flop only falls
# by its own clear).
set ::sta_preset_clear_arcs_enabled 1
foreach corner {fast slow} {
    write_sdf -scene $corner -divider . -include_typ [file join $::env(RESULTS_DIR) 6_final_$corner.sdf]
}
