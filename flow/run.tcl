#!/usr/bin/env tclsh
# the conversion logic through the stock OpenROAD flow, then the routed netlist with the slow and
# the fast corner's delays in tb/snocycle_tb.sv and in tb/reset_tb.sv

set root [pwd]
source [file join $root flow reports.tcl]
set build [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ?
                 [file join $env(SIGNOFF_DIR) flow] : [file join $root build flow]}]
set flow_minutes 25
set requests {track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req
    c1_refp_req c1_refn_req c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req
    refresh_req sense_req strobe_req}
set cpu 0.0

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# runs a command under a time limit with its output in log, and adds its CPU time (its
# children's, as bash's times gives them) to ::cpu
proc run {log seconds args} {
    set script {log=$1; seconds=$2; shift 2; timeout "$seconds" "$@" > "$log" 2>&1; status=$?; times; exit $status}
    if {[catch {exec bash -c $script run $log $seconds {*}$args} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            fail "[lindex $args 0] timed out after $seconds s, see $log"
        }
        fail "[lindex $args 0] failed (exit $code), see $log"
    }
    if {[catch {reports::cpu_seconds $output} seconds]} {
        fail $seconds
    }
    set ::cpu [expr {$::cpu + $seconds}]
}

# a reading of a report, which stops the script on its error
proc reading {name script} {
    if {[catch {uplevel 1 $script} result]} {
        fail "$name: $result"
    }
    return $result
}

foreach tool {make timeout bash openroad yosys iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
foreach path [list [file join $env(FLOW_HOME) Makefile] [file join $cells sg13g2_stdcell.v] \
                  [file join $cells sg13g2_udp.v]] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}
set cores 2
if {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne ""} {
    if {![string is integer -strict $env(NUM_CORES)] || $env(NUM_CORES) < 1} {
        fail "NUM_CORES is not a count: $env(NUM_CORES)"
    }
    set cores $env(NUM_CORES)
}

# the stock flow, from a clean folder, so that no report of an earlier run can be read
file delete -force $build
file mkdir $build
cd $build
run [file join $build flow.log] [expr {$flow_minutes * 60}] make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$build NUM_CORES=$cores
cd $root
set reports [file join $build reports ihp-sg13g2 snocycle_control base]
set results [file join $build results ihp-sg13g2 snocycle_control base]
set logs [file join $build logs ihp-sg13g2 snocycle_control base]

# detailed-route violations, and slack and request arrivals from flow/report.tcl
set drc [slurp [file join $reports 5_route_drc.rpt]]
set metrics [slurp [file join $logs 5_2_route.json]]
set violations [reading "detailed route" {reports::route_violations $drc $metrics}]
set timing [reading 6_snocycle.rpt {reports::read_timing [slurp [file join $reports 6_snocycle.rpt]]}]
set slow_slack [reading 6_snocycle.rpt {reports::worst_slack $timing slow}]
set fast_slack [reading 6_snocycle.rpt {reports::worst_slack $timing fast}]
lassign [reading 6_snocycle.rpt {reports::request_arrivals $timing $requests}] latest earliest

# the routed netlist under the name that the benches instantiate, through tb/gate_control.sv,
# with the delays of each corner; Icarus reads no COND of an SDF, and annotates by module name
set gate [file join $build gate]
file mkdir $gate
set netlist [slurp [file join $results 6_final.v]]
if {[regsub -line {^module snocycle_control } $netlist {module snocycle_control_routed } netlist] != 1} {
    fail "6_final.v has no module snocycle_control"
}
# Icarus takes a dot in an SDF instance name for a level of hierarchy, even when escaped, so the
# request flip-flops of the generate loop (request[n].high.flop) lose their dots in both files
while {[regsub -all {(\\[^ .]*)\.} $netlist {\1_} netlist]} {}
set channel [open [file join $gate routed.v] w]
puts -nonewline $channel $netlist
close $channel
foreach corner {fast slow} {
    set sdf [slurp [file join $results 6_final_$corner.sdf]]
    regsub -all {\n *\(COND [^\n]*\n *\(IOPATH [^\n]*\)\)\)} $sdf {} sdf
    # the header's conditions have no typical value, which Icarus takes as an error
    regsub -all -line {^ *\((VOLTAGE|PROCESS|TEMPERATURE) .*\)\n} $sdf {} sdf
    regsub -all {\\\.} $sdf {_} sdf
    if {[regsub -all {\(CELLTYPE "snocycle_control"\)} $sdf {(CELLTYPE "snocycle_control_routed")} sdf] != 1} {
        fail "6_final_$corner.sdf has no cell snocycle_control"
    }
    set channel [open [file join $gate $corner.sdf] w]
    puts -nonewline $channel $sdf
    close $channel
}

# the self-checking bench with a tenth of its random en windows, pd pulses and rail changes,
# since a gate-level run takes about ten times as long as the RTL
set benches {snocycle_tb failures {+windows=200 +pulses=20 +changes=50} reset_tb reset_unknowns {}}
set gate_figures {}
foreach {top figure arguments} $benches {
    set image [file join $gate $top.vvp]
    run [file join $gate $top.build.log] 300 iverilog -g2012 -gspecify -ginterconnect -s $top -o $image \
        [file join $root tb $top.sv] [file join $root model snocycle_model.sv] [file join $root tb gate_control.sv] \
        [file join $gate routed.v] [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]
    foreach corner {fast slow} {
        set log [file join $gate $top.$corner.log]
        run $log 900 vvp -n $image +sdf=[file join $gate $corner.sdf] {*}$arguments
        set text [slurp $log]
        if {[regexp -line {^SDF ERROR.*$} $text message]} {
            fail "$top: the $corner delays were not annotated: $message"
        }
        lappend gate_figures gate_${figure}_$corner [reading $log {reports::count $text $figure}]
        dict set logs_of $top $corner $text
    }
}
lassign [reading reset_tb {reports::reset_delays [dict get $logs_of reset_tb fast] [dict get $logs_of reset_tb slow]}] \
    fast_reset slow_reset
set gate_failures [expr {[dict get $gate_figures gate_failures_fast] + [dict get $gate_figures gate_failures_slow]}]
set gate_unknowns [expr {[dict get $gate_figures gate_reset_unknowns_fast] + [dict get $gate_figures gate_reset_unknowns_slow]}]

puts "route_violations = $violations"
puts [format "slow_slack_ns = %.3f" $slow_slack]
puts [format "fast_slack_ns = %.3f" $fast_slack]
puts [format "request_latest_ns = %.3f" $latest]
puts [format "request_spread_ns = %.3f" [expr {$latest - $earliest}]]
puts "gate_failures = $gate_failures"
puts "gate_reset_unknowns = $gate_unknowns"
foreach {figure value} $gate_figures {
    puts "$figure = $value"
}
puts [format "reset_to_output_fast_ns = %.3f" $fast_reset]
puts [format "reset_to_output_ns = %.3f" $slow_reset]
puts [format "cpu_s = %.1f" $cpu]
