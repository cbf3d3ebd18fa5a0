`timescale 1ns/1ps

module reset_tb;
    localparam real TCLK = 41.6667;

    // every output is known this long after rst_n falls, the slow corner's delays included
    localparam real SETTLE_NS = 3.0;

    // requests at reset, in the order of the requests vector below
    localparam logic [17:0] AT_RESET = 18'b110001000110110110;

    // reset is asserted this many clocks after a valid, so that every request leaves its reset
    // value before one of the assertions
    localparam int OFFSETS = 10;
    function automatic int offset(input int n);
        case (n)
            0: return 2;
            1: return 6;
            2: return 7;
            3: return 8;
            4: return 9;
            5: return 10;
            6: return 12;
            7: return 16;
            8: return 20;
            default: return 24;
        endcase
    endfunction

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b1;
    logic pd = 1'b0;
    // rail high, so that every reset has to clear rail_sel
    logic rail = 1'b1;
    real vin = 0.270508;
    logic model_hi, model_lo;
    logic cmp_hi, cmp_lo;
    logic track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req, c1_sum_req;
    logic c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req, c2_cm_req, idle_req, az_req;
    logic refresh_req, sense_req, strobe_req;
    logic rail_sel;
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

    wire [17:0] requests = {track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req,
                            c1_sum_req, c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req,
                            c2_cm_req, idle_req, az_req, refresh_req, sense_req, strobe_req};
    wire [30:0] outputs = {requests, rail_sel, code, valid};

    // time from rst_n falling to the last request change while it is low, worst over assertions
    real asserted = 0.0;
    real settled = 0.0;
    real reset_to_output = 0.0;
    logic [17:0] last_requests;
    logic [17:0] moved = '0;

    always @(negedge rst_n) begin
        asserted = $realtime;
        settled = $realtime;
    end

    always @(requests) begin
        if (rst_n !== 1'b1) begin
            settled = $realtime;
            for (int n = 0; n < 18; n++)
                if (requests[n] !== last_requests[n] && last_requests[n] !== 1'bx)
                    moved[n] = 1'b1;
        end
        last_requests = requests;
    end

    task automatic release_reset();
        if (requests !== AT_RESET) begin
            $display("requests %b in reset, not %b", requests, AT_RESET);
            unknowns++;
        end
        if (rail_sel !== 1'b0) begin
            $display("rail_sel %b in reset, not 0", rail_sel);
            unknowns++;
        end
        if (settled - asserted > reset_to_output)
            reset_to_output = settled - asserted;
        rst_n = 1'b1;
    endtask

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
        // power-up: rst_n undriven, then asserted
        #0.5 rst_n = 1'b0;
        #(SETTLE_NS) checking = 1'b1;
        #(1.8 * TCLK - SETTLE_NS) release_reset();
        convert_once();

        // reset asserted at several points of a conversion, away from any clock edge
        for (int n = 0; n < OFFSETS; n++) begin
            repeat (offset(n)) @(posedge clk);
            if (rail_sel !== 1'b1) begin
                $display("rail_sel %b before reset %0d, not 1", rail_sel, n);
                unknowns++;
            end
            #(TCLK / 4.0) rst_n = 1'b0;
            #(SETTLE_NS) sample("during reset");
            repeat (2) @(posedge clk);
            #(TCLK / 4.0) release_reset();
            convert_once();
        end
        repeat (48) @(posedge clk);

        if (conversions < OFFSETS + 1) begin
            $display("only %0d conversions after reset", conversions);
            unknowns++;
        end
        if (moved !== '1) begin
            $display("requests %b never left their reset value in a reset", ~moved);
            unknowns++;
        end
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_to_output_ns = %.3f", reset_to_output);
        $finish;
    end
endmodule
