`timescale 1ns/1ps

module snocycle_tb;
    localparam real TCLK = 41.6667;
    localparam int CONFIGS = 5;
    localparam int INPUTS = 16;

    // threshold shifts by Vref/8, as bits: ideal, both up, both down, apart, together
    localparam logic [CONFIGS-1:0] MOVED = 5'b11110;
    localparam logic [CONFIGS-1:0] HI_UP = 5'b01010;
    localparam logic [CONFIGS-1:0] LO_UP = 5'b10010;

    // the eight code-centre inputs, then mid-scale, near full scale and just past each threshold
    function automatic real input_at(input int n);
        case (n)
            0: return -0.969727;
            1: return -0.620117;
            2: return -0.260742;
            3: return 0.040039;
            4: return 0.270508;
            5: return 0.930664;
            6: return -0.809570;
            7: return 0.549805;
            8: return 0.0;
            9: return 0.5;
            10: return -0.5;
            11: return 0.998;
            12: return -0.998;
            13: return 0.2501;
            14: return -0.2499;
            default: return 0.7501;
        endcase
    endfunction

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic pd = 1'b0;
    real vin = 0.0;
    logic [9:0] code [CONFIGS];
    logic valid [CONFIGS];

    int failures = 0;

    always #(TCLK / 2.0) clk = !clk;

    for (genvar i = 0; i < CONFIGS; i++) begin : converter
        logic cmp_hi, cmp_lo;
        logic track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req, c1_sum_req;
        logic c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req, c2_cm_req, idle_req, az_req;
        logic refresh_req, sense_req, strobe_req;
        real out;
        int high_clocks = 0;

        snocycle_control control (.*, .code(code[i]), .valid(valid[i]));
        localparam real SHIFT_HI = MOVED[i] ? (HI_UP[i] ? 0.125 : -0.125) : 0.0;
        localparam real SHIFT_LO = MOVED[i] ? (LO_UP[i] ? 0.125 : -0.125) : 0.0;

        snocycle_model #(.TH_HI(0.25 + SHIFT_HI), .TH_LO(-0.25 + SHIFT_LO)) model (.*);

        // auto-zero and preset only while the summing nodes are held at vcm
        always @(posedge clk) begin
            #1;
            if (az_req && (ch_sum_req || strobe_req || !idle_req)) begin
                $display("FAIL config %0d: az outside idle at %0t", i, $time);
                failures++;
            end
            if (refresh_req && sense_req && (az_req || !idle_req)) begin
                $display("FAIL config %0d: cmfb preset outside idle at %0t", i, $time);
                failures++;
            end
        end

        // valid lasts exactly one clock
        always @(posedge clk) begin
            if (valid[i]) begin
                high_clocks++;
            end else if (high_clocks != 0) begin
                if (high_clocks != 1) begin
                    $display("FAIL config %0d: valid high for %0d clocks", i, high_clocks);
                    failures++;
                end
                high_clocks = 0;
            end
        end
    end

    function automatic int ideal_code(input real x);
        int code;
        code = int'($floor(512.0 * (1.0 + x)));
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    // code of each converter at its valid, against the input it sampled
    initial begin
        int expected, error;
        vin = input_at(0);
        #(1.9 * TCLK) rst_n = 1'b1;
        for (int n = 0; n < INPUTS; n++) begin
            fork : wait_valid
                @(posedge valid[0]);
                begin
                    #(60 * TCLK);
                    $display("FAIL input %0d: no valid within 60 clocks", n);
                    failures++;
                end
            join_any
            disable wait_valid;
            #1;
            expected = ideal_code(input_at(n));
            for (int i = 0; i < CONFIGS; i++) begin
                if (!valid[i]) begin
                    $display("FAIL config %0d input %f: valid missing", i, input_at(n));
                    failures++;
                end
                error = int'(code[i]) - expected;
                if (error > 1 || error < -1 || $isunknown(code[i])) begin
                    $display("FAIL config %0d input %f: code %0d, ideal %0d", i, input_at(n), code[i], expected);
                    failures++;
                end
            end
            if (n + 1 < INPUTS)
                vin = input_at(n + 1);
        end
        repeat (4) @(posedge clk);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
