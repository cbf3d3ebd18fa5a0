`timescale 1ns/1ps

// the rail input's level for the end of a track in four cases, for tests/model_run.test.tcl
module rail_functions;
    parameter real RAIL_SETTLE = 1e-3;
    parameter real RAIL_RISE = 2e-4;

    logic clk = 1'b0;
    logic pd = 1'b0, rail_sel = 1'b0, track_req = 1'b1, ch_out_req = 1'b0, ch_cm_req = 1'b0;
    real vin = 0.2, vrail = 3.0, out = 0.0;
    real selected;

    snocycle_rail_input #(.RAIL_SETTLE(RAIL_SETTLE), .RAIL_RISE(RAIL_RISE)) rail_input (.*);

    always #5 clk = !clk;

    initial begin
        // sensor path, ch tracking vin
        @(posedge clk);
        #2 $display("sensor %.12e", selected);

        // rail_sel rises while ch tracks vin, and the divider turns on as ch joins
        @(posedge clk) rail_sel <= 1'b1;
        @(posedge clk);
        #2 $display("first %.12e", selected);

        // ch tracks the output in p4, then joins the tap, which stays on
        @(posedge clk) begin
            track_req <= 1'b0;
            ch_out_req <= 1'b1;
            ch_cm_req <= 1'b1;
            out = 0.8;
        end
        @(posedge clk) begin
            track_req <= 1'b1;
            ch_out_req <= 1'b0;
            ch_cm_req <= 1'b0;
        end
        @(posedge clk);
        #2 $display("join %.12e", selected);

        // pd turns the divider off and on again under a joined ch
        @(posedge clk) pd <= 1'b1;
        @(posedge clk) pd <= 1'b0;
        @(posedge clk);
        #2 $display("wake %.12e", selected);
        $finish;
    end
endmodule
