`timescale 1ns/1ps

module reset_tb;
    localparam real TCLK = 41.6667;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b1;
    logic pd = 1'b0;
    real vin = 0.270508;
    logic model_hi, model_lo;
    logic cmp_hi, cmp_lo;
    logic track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req, c1_sum_req;
    logic c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req, c2_cm_req, idle_req, az_req;
    logic refresh_req, sense_req, strobe_req;
    logic [9:0] code;
    logic valid;
    real out;

    int unknowns = 0;
    int conversions = 0;
    logic checking = 1'b0;
    logic strobed = 1'b0;

    always #(TCLK / 2.0) clk = !clk;

    snocycle_control control (.*);
    snocycle_model model (.*, .cmp_hi(model_hi), .cmp_lo(model_lo));

    // the comparator latches are unknown until their first strobe
    always @(negedge clk)
        if (strobe_req) strobed <= 1'b1;
    assign cmp_hi = strobed ? model_hi : 1'bx;
    assign cmp_lo = strobed ? model_lo : 1'bx;

    wire [29:0] outputs = {track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req,
                           c1_sum_req, c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req,
                           c2_cm_req, idle_req, az_req, refresh_req, sense_req, strobe_req, code, valid};

    task automatic sample(input string where);
        if (checking && $isunknown(outputs)) begin
            unknowns++;
            $display("UNKNOWN at %0.1f ns (%s): %b", $realtime, where, outputs);
        end
    endtask

    always @(posedge clk) begin
        #1 sample("after rising edge");
    end
    always @(negedge clk) sample("falling edge");
    always @(outputs) sample("output change");

    always @(posedge clk)
        if (valid) conversions++;

    task convert_once();
        int clocks;
        clocks = 0;
        do begin
            @(posedge clk);
            #1 clocks++;
        end while (!valid && clocks < 150);
        if (!valid) begin
            $display("no valid within 150 clocks");
            unknowns++;
        end
    endtask

    initial begin
        // power-up: rst_n undriven, then asserted; checked from 2 ns after it asserts, since
        // the reset takes up to about 1 ns through the cells of the routed netlist
        #0.5 rst_n = 1'b0;
        #2 checking = 1'b1;
        #(1.8 * TCLK - 2) rst_n = 1'b1;
        convert_once();
        repeat (48) @(posedge clk);

        // reset asserted in the middle of a conversion, away from any clock edge
        #(TCLK / 4.0) rst_n = 1'b0;
        #2 sample("during reset");
        repeat (2) @(posedge clk);
        #(TCLK / 4.0) rst_n = 1'b1;
        convert_once();
        repeat (48) @(posedge clk);

        if (conversions < 2) begin
            $display("only %0d conversions after reset", conversions);
            unknowns++;
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
