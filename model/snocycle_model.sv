`timescale 1ns/1ps

module snocycle_model #(
    parameter real VREF = 1.0,
    parameter real CAP = 1.0e-12,
    parameter real OTA_GAIN = 1.0e12,
    parameter real SUM_PARASITIC = 0.0,
    parameter real SETTLE_ERROR = 0.0,
    parameter real LOOP_ERROR = 0.0,
    parameter real TH_HI = 0.25,
    parameter real TH_LO = -0.25,
    parameter real NOISE_RMS = 0.0,
    parameter int  SEED = 1
) (
    input  logic clk,
    input  real  vin,
    input  logic track_req,
    input  logic ch_cm_req,
    input  logic ch_out_req,
    input  logic ch_sum_req,
    input  logic c1_out_req,
    input  logic c1_cm_req,
    input  logic c1_sum_req,
    input  logic c1_refp_req,
    input  logic c1_refn_req,
    input  logic c1_refcm_req,
    input  logic c2_sum_req,
    input  logic c2_out_req,
    input  logic c2_cm_req,
    input  logic idle_req,
    input  logic refresh_req,
    input  logic sense_req,
    input  logic strobe_req,
    output logic cmp_hi,
    output logic cmp_lo,
    output real  out
);

    // p4 feedback factor: c1 in feedback, c2 and the parasitic on the summing node
    localparam real BETA = CAP / (2.0 * CAP + SUM_PARASITIC);
    localparam real GAIN_ERROR = 1.0 / (1.0 + OTA_GAIN * BETA);

    // held differential voltages, charge over 1 pF
    real ch, c1, c2;
    logic c2_loaded;
    int seed;

    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // output at the end of a phase that steps it from start towards target
    function automatic real settle(input real target, input real start);
        return target - SETTLE_ERROR * (target - start);
    endfunction

    function automatic real reference();
        if (c1_refp_req) return VREF;
        if (c1_refn_req) return -VREF;
        return 0.0;
    endfunction

    initial begin
        seed = SEED;
        ch = 0.0;
        c1 = 0.0;
        c2 = 0.0;
        c2_loaded = 1'b0;
        out = 0.0;
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
    end

    // sampling: V0 = Vin plus the input-referred noise
    always @(negedge track_req)
        ch = vin + NOISE_RMS * gaussian();

    // requests change at the rising edge, so each phase is evaluated just after it
    always @(posedge clk) begin
        #1;

        if (idle_req) begin
            out = 0.0;
        end else if (ch_sum_req && ch_out_req) begin
            // ch flipped around the ota: V0 in c0 p4, V(n-1) again in p3
            out = settle(ch, out);
        end else if (c2_out_req && c1_sum_req) begin
            // p2: c1 a plate to the reference, its charge moves to c2
            out = settle(c1 - reference(), out);
            c2 = out;
            c2_loaded = 1'b1;
        end else if (c1_sum_req && c1_out_req && c2_sum_req && c2_cm_req) begin
            // p4: c2 hands its charge back to c1, Vn = 2 V(n-1) - d Vref; p1 repeats it
            if (c2_loaded) begin
                c1 = (1.0 - GAIN_ERROR - LOOP_ERROR) * (c1 + c2);
                c2 = 0.0;
                c2_loaded = 1'b0;
            end
            out = settle(c1, out);
        end

        if (track_req)
            ch = vin;
        else if (ch_out_req && ch_cm_req)
            ch = out;
        if (c1_out_req && c1_cm_req)
            c1 = out;
    end

    // comparators strobe in the low half of p4
    always @(negedge clk)
        if (strobe_req) begin
            cmp_hi = out > TH_HI;
            cmp_lo = out > TH_LO;
        end

endmodule

// runs the model with the conversion logic on a list of inputs and writes one code a line
module snocycle_model_run;
    parameter real VREF = 1.0;
    parameter real OTA_GAIN = 1.0e12;
    parameter real SUM_PARASITIC = 0.0;
    parameter real SETTLE_ERROR = 0.0;
    parameter real LOOP_ERROR = 0.0;
    parameter real TH_HI = 0.25;
    parameter real TH_LO = -0.25;
    parameter real NOISE_RMS = 0.0;
    parameter int  SEED = 1;
    parameter real TCLK = 41.6667;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    real vin = 0.0;
    logic cmp_hi, cmp_lo;
    logic track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req, c1_sum_req;
    logic c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req, c2_cm_req, idle_req, az_req;
    logic refresh_req, sense_req, strobe_req;
    logic [9:0] code;
    logic valid;
    real out;

    snocycle_control control (.*);

    snocycle_model #(
        .VREF(VREF), .OTA_GAIN(OTA_GAIN), .SUM_PARASITIC(SUM_PARASITIC),
        .SETTLE_ERROR(SETTLE_ERROR), .LOOP_ERROR(LOOP_ERROR), .TH_HI(TH_HI), .TH_LO(TH_LO),
        .NOISE_RMS(NOISE_RMS), .SEED(SEED)
    ) model (.*);

    always #(TCLK / 2.0) clk = !clk;

    string input_path, code_path;
    int inputs, codes, count;
    logic more;
    real x;

    initial begin
        if (!$value$plusargs("inputs=%s", input_path) || !$value$plusargs("codes=%s", code_path)) begin
            $display("error: +inputs=FILE and +codes=FILE are needed");
            $finish(1);
        end
        inputs = $fopen(input_path, "r");
        codes = $fopen(code_path, "w");
        if (inputs == 0 || codes == 0) begin
            $display("error: cannot open %s or %s", input_path, code_path);
            $finish(1);
        end

        // inputs are (vinp - vinn) / Vref; each one is set while the loop tracks
        count = 0;
        if ($fscanf(inputs, "%f", x) != 1) begin
            $display("error: no input in %s", input_path);
            $finish(1);
        end
        vin = x * VREF;
        #(1.9 * TCLK) rst_n = 1'b1;
        more = 1'b1;
        while (more) begin
            @(posedge valid);
            $fdisplay(codes, "%0d", code);
            count++;
            more = $fscanf(inputs, "%f", x) == 1;
            vin = more ? x * VREF : vin;
        end
        $fclose(codes);
        $display("conversions = %0d", count);
        $finish;
    end
endmodule
