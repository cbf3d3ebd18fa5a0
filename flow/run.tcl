#!/usr/bin/env tclsh
# Takes rtl/snocycle_control.sv through the stock OpenROAD flow (flow/config.mk, timed at the
# slow and fast corners with a 5 % derate), then runs the routed netlist with the fast corner's
# delays in tb/snocycle_tb.sv and tb/reset_tb.sv. Prints (the first five from the flow's reports):
#   route_violations     detailed-route DRC violations
#   slow_slack_ns        worst setup or hold slack at the slow corner
#   fast_slack_ns        worst setup or hold slack at the fast corner
#   request_latest_ns    latest arrival of a request output after the clk pin, slow corner,
#                        rise or fall, late derate
#   request_spread_ns    that minus the earliest arrival of a request output, slow corner,
#                        rise or fall, early derate
#   gate_failures        failures of the self-checking bench on the routed netlist
#   gate_reset_unknowns  unknown outputs of the reset test on the routed netlist; that test
#                        checks from 0.1 ns after rst_n falls at power-up, so it also counts
#                        outputs that the reset has not yet reached through the cells' delays
#   cpu_s                CPU seconds of all the processes that this script started
# Works in $SIGNOFF_DIR/flow, or build/flow, which it empties first. NUM_CORES: default 2.

set root [pwd]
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
    set lines [split [string trim $output] \n]
    if {[llength $lines] != 2 ||
        ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        fail "unparsed CPU times: $output"
    }
    set ::cpu [expr {$::cpu + 60 * $um + $us + 60 * $sm + $ss}]
}

proc number {value what} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "$what is not a number: '$value'"
    }
    return $value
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

# detailed-route violations: the router's report, which must agree with its metric
package require json
set violations [regexp -all -line {^\s*violation type:} [slurp [file join $reports 5_route_drc.rpt]]]
set metrics [json::json2dict [slurp [file join $logs 5_2_route.json]]]
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "5_2_route.json has no detailedroute__route__drc_errors"
}
set metric [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $metric] || $metric != $violations} {
    fail "route violations: metric '$metric', report $violations"
}

# slack and request arrivals: the report that flow/report.tcl writes in the final stage
set slack {}
set arrival {}
foreach line [split [string trim [slurp [file join $reports 6_snocycle.rpt]]] \n] {
    if {[regexp {^slack (slow|fast) (setup|hold) (\S+) \S+$} $line -> corner check value]} {
        dict set slack $corner $check [number $value "$corner $check slack"]
    } elseif {[regexp {^request (\S+) max (\S+) min (\S+)$} $line -> port latest earliest]} {
        dict set arrival $port [list [number $latest "$port arrival"] [number $earliest "$port arrival"]]
    } else {
        fail "unparsed line in 6_snocycle.rpt: $line"
    }
}
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![dict exists $slack $corner $check]} {
            fail "6_snocycle.rpt has no $check slack at the $corner corner"
        }
    }
}
if {[lsort [dict keys $arrival]] ne [lsort $requests]} {
    fail "6_snocycle.rpt has arrivals for [lsort [dict keys $arrival]], not for the 18 requests"
}
set latest [tcl::mathfunc::max {*}[lmap {port times} $arrival {lindex $times 0}]]
set earliest [tcl::mathfunc::min {*}[lmap {port times} $arrival {lindex $times 1}]]

# the routed netlist under the name that the benches instantiate, through tb/gate_control.sv,
# with the fast corner's delays; Icarus reads no COND of an SDF, and annotates by module name
set gate [file join $build gate]
file mkdir $gate
set netlist [slurp [file join $results 6_final.v]]
if {[regsub -line {^module snocycle_control } $netlist {module snocycle_control_routed } netlist] != 1} {
    fail "6_final.v has no module snocycle_control"
}
set channel [open [file join $gate routed.v] w]
puts -nonewline $channel $netlist
close $channel
set sdf [slurp [file join $results 6_final_fast.sdf]]
regsub -all {\n *\(COND [^\n]*\n *\(IOPATH [^\n]*\)\)\)} $sdf {} sdf
# the header's conditions have no typical value, which Icarus takes as an error
regsub -all -line {^ *\((VOLTAGE|PROCESS|TEMPERATURE) .*\)\n} $sdf {} sdf
if {[regsub -all {\(CELLTYPE "snocycle_control"\)} $sdf {(CELLTYPE "snocycle_control_routed")} sdf] != 1} {
    fail "6_final_fast.sdf has no cell snocycle_control"
}
set channel [open [file join $gate fast.sdf] w]
puts -nonewline $channel $sdf
close $channel

set gate_figures {}
foreach {top figure} {snocycle_tb failures reset_tb reset_unknowns} {
    set image [file join $gate $top.vvp]
    set log [file join $gate $top.log]
    run [file join $gate $top.build.log] 300 iverilog -g2012 -gspecify -ginterconnect \
        -DGATE_SDF="[file join $gate fast.sdf]" -s $top -o $image [file join $root tb $top.sv] \
        [file join $root model snocycle_model.sv] [file join $root tb gate_control.sv] \
        [file join $gate routed.v] [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]
    run $log 600 vvp -n $image
    set text [slurp $log]
    if {[regexp -line {^SDF ERROR.*$} $text message]} {
        fail "$top: the delays were not annotated: $message"
    }
    set lines [regexp -all -inline -line "^$figure = (\\d+)\$" $text]
    if {[llength $lines] != 2} {
        fail "$top printed no single '$figure = N' line, see $log"
    }
    lappend gate_figures gate_$figure [lindex $lines 1]
}

puts "route_violations = $violations"
puts [format "slow_slack_ns = %.3f" [expr {min([dict get $slack slow setup], [dict get $slack slow hold])}]]
puts [format "fast_slack_ns = %.3f" [expr {min([dict get $slack fast setup], [dict get $slack fast hold])}]]
puts [format "request_latest_ns = %.3f" $latest]
puts [format "request_spread_ns = %.3f" [expr {$latest - $earliest}]]
foreach {figure value} $gate_figures {
    puts "$figure = $value"
}
puts [format "cpu_s = %.1f" $cpu]
