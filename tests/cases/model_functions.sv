`timescale 1ns/1ps

// prints the model's own settling and transfer for a few steps, for tests/model_run.test.tcl
module model_functions;
    parameter real TAU = 2.0;
    parameter real SLEW = 0.15;
    parameter real SETTLE_TIME = 20.0;
    parameter real CUBIC = 0.01;

    logic clk = 1'b0;
    real vin = 0.0;
    logic track_req = 1'b0, ch_cm_req = 1'b0, ch_out_req = 1'b0, ch_sum_req = 1'b0;
    logic c1_out_req = 1'b0, c1_cm_req = 1'b0, c1_sum_req = 1'b0, c1_refp_req = 1'b0;
    logic c1_refn_req = 1'b0, c1_refcm_req = 1'b0, c2_sum_req = 1'b0, c2_out_req = 1'b0;
    logic c2_cm_req = 1'b0, idle_req = 1'b0, az_req = 1'b0, refresh_req = 1'b0, sense_req = 1'b0;
    logic strobe_req = 1'b0;
    logic cmp_hi, cmp_lo;
    real out;

    snocycle_model #(.TAU(TAU), .SLEW(SLEW), .SETTLE_TIME(SETTLE_TIME), .CUBIC(CUBIC),
        .SWING_HI(1.5), .SWING_LO(-1.5)) model (.*);

    initial begin
        $display("settle %.12e %.12e %.12e %.12e", model.settle(0.1, 0.0), model.settle(0.87, 0.0),
            model.settle(0.0, 0.87), model.settle(2.0, 0.0));
        $display("transfer %.12e %.12e %.12e", model.transfer(1.0, 0.0, 1'b0), model.transfer(-0.5, 0.0, 1'b0),
            model.transfer(1.6, 0.0, 1'b0));
        $finish;
    end
endmodule
