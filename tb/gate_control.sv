`timescale 1ns/1ps

// The routed netlist under the name that the benches instantiate. flow/run.tcl renames the
// routed module to snocycle_control_routed and gives one corner's delays from the flow in
// +sdf=FILE, so that each register's clock-to-output delay orders the events as on chip.
module snocycle_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       pd,
    input  logic       rail,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       track_req,
    output logic       ch_cm_req,
    output logic       ch_out_req,
    output logic       ch_sum_req,
    output logic       c1_out_req,
    output logic       c1_cm_req,
    output logic       c1_sum_req,
    output logic       c1_refp_req,
    output logic       c1_refn_req,
    output logic       c1_refcm_req,
    output logic       c2_sum_req,
    output logic       c2_out_req,
    output logic       c2_cm_req,
    output logic       idle_req,
    output logic       az_req,
    output logic       refresh_req,
    output logic       sense_req,
    output logic       strobe_req,
    output logic       rail_sel,
    output logic [9:0] code,
    output logic       valid
);

    snocycle_control_routed routed (.*);

    string sdf;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf)) begin
            $display("error: +sdf=FILE is needed");
            $finish;
        end
        $sdf_annotate(sdf, routed);
    end

endmodule
