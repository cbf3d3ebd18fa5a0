# Constraints of the conversion logic, snocycle_control, at 24 MHz on sg13g2_stdcell.
# Every delay counts from the clk pin of the block (the clock is propagated once the tree is
# built), because the phase generator and the comparators take their time from that pin.

current_design snocycle_control

set clk_period 41.67
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set requests [get_ports {track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req
    c1_sum_req c1_refp_req c1_refn_req c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req
    az_req refresh_req sense_req strobe_req}]
set results [get_ports {code[*] valid}]
set select [get_ports rail_sel]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# to half of DVDD, a request pin of the phase generator loads an sg13g2_inv_2 like 13 fF on its
# falling edge and 24 to 28 fF on its rising one (transient at tt); 30 fF and 5 fF of wire
set_load 0.035 $requests
# code and valid go to the user's register, one gate and its wire
set_load 0.010 $results
# to half of DVDD, the rail pin of rail_input loads an sg13g2_inv_2 like 34 fF on its rising edge
# and 43 fF on its falling one (transient at tt); 45 fF and 5 fF of wire
set_load 0.050 $select

# cmp_hi and cmp_lo: the strobe leaves at most 27 ns into p4 and the decision takes at most
# 10 ns (ss_cold), and the earliest decision comes about 21 ns into p4
set_input_delay -clock clk -max 37.0 [get_ports {cmp_hi cmp_lo}]
set_input_delay -clock clk -min 21.0 [get_ports {cmp_hi cmp_lo}]

# the requests must reach their pins within 1.5 ns of the clk pin's rising edge; the phase
# generator is a chain of gates, not a register, so the minimum of 0 only keeps a change from
# coming before the edge
set request_ns 1.5
set_output_delay -clock clk -max [expr {$clk_period - $request_ns}] $requests
set_output_delay -clock clk -min 0.0 $requests

# rail_sel is a static select, but it switches the selector and the divider at the same edge at
# which tracking begins, and the tap needs nearly the whole track time to settle, so it takes the
# requests' budget. The request spread is taken over the *_req ports alone.
set_output_delay -clock clk -max [expr {$clk_period - $request_ns}] $select
set_output_delay -clock clk -min 0.0 $select

# code and valid go to a register of the user's that samples them at the next rising edge of
# clk; half of the period is left to its wiring and setup
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] $results
set_output_delay -clock clk -min 0.0 $results

# rst_n, en, pd and rail have no timing relation to clk: the RTL asserts reset at once and
# releases it through two flip-flops, and passes en, pd and rail through two flip-flops each. Only
# the wire inside the block to the first stage is bounded (a quarter of the period, clock tree
# left out); hold and removal against an unrelated edge mean nothing, so they are cut.
set_input_delay -clock clk 0.0 [get_ports {rst_n en pd rail}]
set_max_delay -ignore_clock_latency [expr {$clk_period / 4.0}] -from [get_ports {rst_n en pd rail}]
set_false_path -hold -from [get_ports {rst_n en pd rail}]
