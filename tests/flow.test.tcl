source [file join $root flow reports.tcl]

proc flow_case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc flow_slack {slow_setup slow_hold fast_setup fast_hold} {
    return [join [list "slack slow setup $slow_setup idle_req" "slack slow hold $slow_hold sync/D" \
                      "slack fast setup $fast_setup c1_cm_req" "slack fast hold $fast_hold sync/D" \
                      "request az_req max 0.9 min 0.8"] \n]
}

# route violations against the router's metric
set flow_drc [flow_case flow_route_drc.rpt]
check route_known {reports::route_violations $flow_drc {{"detailedroute__route__drc_errors": 2}}} 2
check route_clean {reports::route_violations "" {{"detailedroute__route__drc_errors": 0, "x": 1}}} 0
fails route_metric_high {reports::route_violations $flow_drc {{"detailedroute__route__drc_errors": 4}}} "*metric '4', report 2*"
fails route_metric_low {reports::route_violations $flow_drc {{"detailedroute__route__drc_errors": 1}}} "*metric '1', report 2*"
fails route_report_clean {reports::route_violations "" {{"detailedroute__route__drc_errors": 3}}} "*metric '3', report 0*"
fails route_metric_missing {reports::route_violations "" {{"detailedroute__route__wirelength": 0}}} "*no detailedroute__route__drc_errors*"
fails route_metric_fraction {reports::route_violations "" {{"detailedroute__route__drc_errors": 0.5}}} "*metric '0.5'*"
fails route_metrics_garbled {reports::route_violations "" {{"detailedroute__route__drc_errors": }}} "*not a JSON object*"
fails route_metrics_empty {reports::route_violations "" ""} "*not a JSON object*"

# the routed report of the flow
set flow_requests {track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req
    c1_refp_req c1_refn_req c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req
    refresh_req sense_req strobe_req}
set flow_report [flow_case flow_timing.rpt]
check timing_slow {reports::worst_slack [reports::read_timing $flow_report] slow} 0.295333 1e-9
check timing_fast {reports::worst_slack [reports::read_timing $flow_report] fast} 0.124326 1e-9
check timing_latest {lindex [reports::request_arrivals [reports::read_timing $flow_report] $flow_requests] 0} 0.925852 1e-9
check timing_earliest {lindex [reports::request_arrivals [reports::read_timing $flow_report] $flow_requests] 1} 0.775843 1e-9
fails timing_garbled {reports::read_timing [flow_case flow_timing_garbled.rpt]} "*unparsed line: request c2_sum_req*"
fails timing_short {reports::request_arrivals [reports::read_timing [flow_case flow_timing_short.rpt]] $flow_requests} \
    "*not for the 18 requests*"

# worst of setup and hold, either way round and per corner
check slack_setup_worse {reports::worst_slack [reports::read_timing [flow_slack 0.21 0.47 1.0 1.0]] slow} 0.21 1e-9
check slack_hold_worse {reports::worst_slack [reports::read_timing [flow_slack 0.47 0.21 1.0 1.0]] slow} 0.21 1e-9
check slack_fast_setup_worse {reports::worst_slack [reports::read_timing [flow_slack 1.0 1.0 0.13 0.36]] fast} 0.13 1e-9
check slack_fast_hold_worse {reports::worst_slack [reports::read_timing [flow_slack 1.0 1.0 0.36 0.13]] fast} 0.13 1e-9
check slack_slow_of_slow_worse {reports::worst_slack [reports::read_timing [flow_slack 0.3 0.1 0.6 0.5]] slow} 0.1 1e-9
check slack_fast_of_slow_worse {reports::worst_slack [reports::read_timing [flow_slack 0.3 0.1 0.6 0.5]] fast} 0.5 1e-9
check slack_slow_of_fast_worse {reports::worst_slack [reports::read_timing [flow_slack 0.6 0.5 0.3 0.1]] slow} 0.5 1e-9
check slack_fast_of_fast_worse {reports::worst_slack [reports::read_timing [flow_slack 0.6 0.5 0.3 0.1]] fast} 0.1 1e-9
check slack_negative_setup {reports::worst_slack [reports::read_timing [flow_slack -0.35 0.2 1.0 1.0]] slow} -0.35 1e-9
check slack_negative_hold {reports::worst_slack [reports::read_timing [flow_slack 0.2 -0.05 1.0 1.0]] slow} -0.05 1e-9

# latest and earliest request, in either order of the lines
set flow_pair {a_req b_req}
check request_latest_first {lindex [reports::request_arrivals [reports::read_timing \
    "request a_req max 0.93 min 0.61\nrequest b_req max 0.72 min 0.64"] $flow_pair] 0} 0.93 1e-9
check request_latest_second {lindex [reports::request_arrivals [reports::read_timing \
    "request a_req max 0.72 min 0.64\nrequest b_req max 0.93 min 0.61"] $flow_pair] 0} 0.93 1e-9
check request_earliest_first {lindex [reports::request_arrivals [reports::read_timing \
    "request a_req max 0.93 min 0.61\nrequest b_req max 0.72 min 0.64"] $flow_pair] 1} 0.61 1e-9
check request_earliest_second {lindex [reports::request_arrivals [reports::read_timing \
    "request a_req max 0.72 min 0.64\nrequest b_req max 0.93 min 0.61"] $flow_pair] 1} 0.61 1e-9
check request_split_latest {lindex [reports::request_arrivals [reports::read_timing \
    "request a_req max 0.95 min 0.90\nrequest b_req max 0.60 min 0.55"] $flow_pair] 0} 0.95 1e-9
check request_split_earliest {lindex [reports::request_arrivals [reports::read_timing \
    "request a_req max 0.60 min 0.55\nrequest b_req max 0.95 min 0.90"] $flow_pair] 1} 0.55 1e-9
check request_negative {reports::request_arrivals [reports::read_timing \
    "request a_req max 0.2 min -0.1\nrequest b_req max -0.05 min -0.3"] $flow_pair} {0.2 -0.3}

# reports that are not read
fails timing_empty_slack {reports::worst_slack [reports::read_timing ""] slow} "*no setup slack at the slow corner*"
fails timing_empty_requests {reports::request_arrivals [reports::read_timing ""] $flow_pair} "*not for the 2 requests*"
fails timing_no_endpoint {reports::read_timing "slack slow setup 0.5"} "*unparsed line*"
fails timing_other_corner {reports::read_timing "slack typ setup 0.5 idle_req"} "*unparsed line*"
fails timing_unit {reports::read_timing "slack slow hold 0.3ns sync/D"} "*slow hold slack is not a number*"
fails timing_nan {reports::read_timing "slack fast setup NaN idle_req"} "*not a number*"
fails timing_infinite {reports::read_timing "slack fast setup INF idle_req"} "*not a number*"
fails timing_request_short {reports::read_timing "request a_req max 0.9"} "*unparsed line*"
fails timing_request_garbled {reports::read_timing "request a_req max 0.9 min x"} "*a_req arrival is not a number*"
fails timing_second_slack {reports::read_timing "[flow_slack 0.5 0.5 0.5 0.5]\nslack slow hold 0.1 x/D"} "*second hold slack*"
fails timing_second_request {reports::read_timing "request a_req max 0.9 min 0.8\nrequest a_req max 0.7 min 0.6"} \
    "*second arrival for a_req*"
fails slack_no_fast {reports::worst_slack [reports::read_timing [join [lrange [split [flow_slack 1 1 1 1] \n] 0 1] \n]] fast} \
    "*no setup slack at the fast corner*"
fails slack_no_hold {reports::worst_slack [reports::read_timing "slack slow setup 0.5 idle_req"] slow} \
    "*no hold slack at the slow corner*"
fails request_missing {reports::request_arrivals [reports::read_timing "request a_req max 0.9 min 0.8"] $flow_pair} \
    "*not for the 2 requests*"
fails request_extra {reports::request_arrivals [reports::read_timing \
    "request a_req max 0.9 min 0.8\nrequest b_req max 0.9 min 0.8\nrequest c_req max 0.9 min 0.8"] $flow_pair} \
    "*not for the 2 requests*"
fails request_none {reports::request_arrivals [reports::read_timing [flow_slack 1 1 1 1]] {}} "*not for the 0 requests*"

# children's cpu seconds from bash's times
check cpu_known {reports::cpu_seconds "0m0.004s 0m0.001s\n1m2.500s 0m1.250s"} 63.75 1e-9
check cpu_system_minutes {reports::cpu_seconds "0m0.000s 0m0.000s\n0m3.000s 2m0.500s"} 123.5 1e-9
check cpu_own_ignored {reports::cpu_seconds "5m0.000s 3m0.000s\n0m1.000s 0m0.000s"} 1.0 1e-9
fails cpu_one_line {reports::cpu_seconds "0m1.000s 0m0.000s"} "*unparsed CPU times*"
fails cpu_three_lines {reports::cpu_seconds "0m0.000s 0m0.000s\n0m1.000s 0m0.000s\nx"} "*unparsed CPU times*"
fails cpu_comma {reports::cpu_seconds "0m0,000s 0m0,000s\n0m1,500s 0m0,200s"} "*unparsed CPU times*"
fails cpu_garbled {reports::cpu_seconds "0m0.000s 0m0.000s\n0m1.5.0s 0m0.200s"} "*unparsed CPU times*"
fails cpu_empty {reports::cpu_seconds ""} "*unparsed CPU times*"

# figures of a testbench's log
set flow_log "fixed inputs: 16 codes, 0 failures\ngate_failures = 7\nfailures = 3\nreset_to_output_ns = 2.125"
check figure_known {reports::count $flow_log failures} 3
check figure_zero {reports::count "failures = 0" failures} 0
check figure_real {reports::figure $flow_log reset_to_output_ns} 2.125 1e-9
fails figure_missing {reports::count "fixed inputs: 16 codes, 0 failures" failures} "*0 lines 'failures = N'*"
fails figure_twice {reports::count "failures = 0\nfailures = 2" failures} "*2 lines 'failures = N'*"
fails figure_garbled {reports::count "failures = x" failures} "*failures is not a number*"
fails figure_fraction {reports::count "failures = 1.5" failures} "*failures is not a count*"
fails figure_negative {reports::count "failures = -1" failures} "*failures is not a count*"
fails figure_empty {reports::count "" reset_unknowns} "*0 lines*"

# reset-to-output delays, slow above fast, none zero
check reset_slow {lindex [reports::reset_delays "reset_to_output_ns = 0.912" "reset_to_output_ns = 2.031"] 1} 2.031 1e-9
check reset_fast {lindex [reports::reset_delays "reset_to_output_ns = 0.912" "reset_to_output_ns = 2.031"] 0} 0.912 1e-9
fails reset_swapped {reports::reset_delays "reset_to_output_ns = 2.031" "reset_to_output_ns = 0.912"} \
    "*0.912 at the slow corner, not above the fast corner's 2.031*"
fails reset_unannotated {reports::reset_delays "reset_to_output_ns = 0.000" "reset_to_output_ns = 2.031"} "*not above zero*"
fails reset_missing {reports::reset_delays "reset_unknowns = 0" "reset_to_output_ns = 2.031"} "*0 lines 'reset_to_output_ns = N'*"
fails reset_garbled {reports::reset_delays "reset_to_output_ns = 0.9 ns" "reset_to_output_ns = 2.031"} "*0 lines*"
