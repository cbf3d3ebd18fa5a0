`timescale 1ns/1ps

module snocycle_model #(
    parameter real VREF = 1.0,
    parameter real TH_HI = 0.25,
    parameter real TH_LO = -0.25,
    // sampling, V0 = (1 - SAMPLE_ERROR) Vin + SAMPLE_OFFSET
    parameter real SAMPLE_ERROR = 0.0,
    parameter real SAMPLE_OFFSET = 0.0,
    // bit cycle, Vn = (1 - GAIN_ERROR) (2 V(n-1) - d VREF) + REF_ERROR d VREF + CUBIC Vn^3
    // + INPUT_CUBIC V(n-1)^3 + OFFSET, and FIRST_OFFSET + FIRST_GAIN V0 more in c1, where c1 took
    // V0 with its b plate at vcm; the auto-zero sample vaz at the ota input adds vaz to V0 and 2 vaz
    // to every Vn
    parameter real GAIN_ERROR = 0.0,
    parameter real REF_ERROR = 0.0,
    parameter real CUBIC = 0.0,
    parameter real INPUT_CUBIC = 0.0,
    parameter real OFFSET = 0.0,
    parameter real FIRST_OFFSET = 0.0,
    parameter real FIRST_GAIN = 0.0,
    parameter real SWING_HI = 1.0e3,
    parameter real SWING_LO = -1.0e3,
    // slewing in V/ns, then linear settling with TAU until SETTLE_TIME into the phase, both in ns
    parameter real SLEW = 1.0e3,
    parameter real TAU = 0.0,
    parameter real SETTLE_TIME = 35.0,
    parameter real NOISE_RMS = 0.0,
    parameter real AZ_NOISE_RMS = 0.0,
    parameter int  SEED = 1
) (
    input  logic clk,
    input  logic pd = 1'b0,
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
    input  logic az_req,
    input  logic refresh_req,
    input  logic sense_req,
    input  logic strobe_req,
    output logic cmp_hi,
    output logic cmp_lo,
    output real  out
);

    // held differential voltages, charge over 1 pF
    real ch, c1, c2;
    real c2_decision;
    logic c2_loaded;
    logic first_flip, first_transfer;
    real az_sample;
    int seed;

    // decisions d0 to d10 of the last conversion and the residue held in c10 p4
    int decision [0:10];
    int strobes;
    real held;

    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real clip(input real v);
        return v > SWING_HI ? SWING_HI : v < SWING_LO ? SWING_LO : v;
    endfunction

    // output at the end of a phase that steps it from start towards target
    function automatic real settle(input real target, input real start);
        real step, size, slewing, error;
        if (TAU <= 0.0)
            return target;
        step = target - start;
        size = step < 0.0 ? -step : step;
        if (size <= SLEW * TAU) begin
            error = size * $exp(-SETTLE_TIME / TAU);
        end else begin
            slewing = size / SLEW - TAU;
            if (slewing >= SETTLE_TIME)
                return start + (step < 0.0 ? -SLEW : SLEW) * SETTLE_TIME;
            error = SLEW * TAU * $exp(-(SETTLE_TIME - slewing) / TAU);
        end
        return target - (step < 0.0 ? -error : error);
    endfunction

    // the cubic term is in the output, so a few substitutions solve for it
    function automatic real transfer(input real doubled, input real d, input logic first);
        real linear, result, previous;
        previous = 0.5 * (doubled + d * VREF);
        linear = (1.0 - GAIN_ERROR) * doubled + REF_ERROR * d * VREF + OFFSET + 2.0 * az_sample
            + INPUT_CUBIC * previous * previous * previous;
        if (first)
            linear += FIRST_OFFSET + FIRST_GAIN * 0.5 * (doubled + d * VREF);
        result = linear;
        repeat (6) result = linear + CUBIC * result * result * result;
        return clip(result);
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
        c2_decision = 0.0;
        c2_loaded = 1'b0;
        first_flip = 1'b0;
        first_transfer = 1'b0;
        az_sample = 0.0;
        strobes = 0;
        held = 0.0;
        out = 0.0;
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
    end

    // power-down loses every held charge and the stored auto-zero sample, so the first
    // conversion after it relies on the auto-zero of c11
    always @(posedge clk or posedge pd)
        if (pd) begin
            ch = 0.0;
            c1 = 0.0;
            c2 = 0.0;
            c2_loaded = 1'b0;
            az_sample = 0.0;
        end

    // the auto-zero leaves one noise sample on its hold capacitors, an ota input offset for the
    // whole conversion
    always @(negedge az_req)
        az_sample = AZ_NOISE_RMS * gaussian();

    // sampling, the input-referred noise with it
    always @(negedge track_req) begin
        ch = vin + NOISE_RMS * gaussian();
        first_flip = 1'b1;
        first_transfer = 1'b1;
        strobes = 0;
    end

    // requests change at the rising edge, so each phase is evaluated just after it
    always @(posedge clk) begin
        #1;

        if (idle_req) begin
            out = 0.0;
        end else if (ch_sum_req && ch_out_req) begin
            // ch flipped around the ota: V0 in c0 p4 and c1 p1, V(n-1) again in p3
            if (first_flip) begin
                ch = (1.0 - SAMPLE_ERROR) * ch + SAMPLE_OFFSET + az_sample;
                first_flip = 1'b0;
            end
            out = settle(clip(ch), out);
        end else if (c2_out_req && c1_sum_req) begin
            // p2: c1 a plate to the reference, its charge moves to c2
            c2_decision = reference() / VREF;
            out = settle(clip(c1 - reference()), out);
            c2 = out;
            c2_loaded = 1'b1;
        end else if (c1_sum_req && c1_out_req && c2_sum_req && c2_cm_req) begin
            // p4: c2 hands its charge back to c1, Vn = 2 V(n-1) - d Vref; p1 repeats it
            if (c2_loaded) begin
                c1 = transfer(c1 + c2, c2_decision, first_transfer);
                first_transfer = 1'b0;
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
            if (strobes <= 10) begin
                decision[strobes] = cmp_hi ? 1 : cmp_lo ? 0 : -1;
                if (strobes == 10)
                    held = out;
            end
            strobes++;
        end

endmodule

// the rail_input leaf in front of the sampling network: the selector passes vin while rail_sel is
// low, and the divider's tap against vcm while it is high; pd turns the divider off
// the settled tap is RAIL_RATIO vrail. ch joins it from the level that its p plate held, and one
// track time later RAIL_SETTLE of that step is still left; where the divider turns on as ch joins,
// the tap rises from vss and RAIL_RISE of its level is missing as well. selected is the level that
// ch holds at the end of that track
module snocycle_rail_input #(
    parameter real VCM = 1.65,
    parameter real RAIL_RATIO = 0.5,
    parameter real RAIL_SETTLE = 0.0,
    parameter real RAIL_RISE = 0.0
) (
    input  logic clk,
    input  logic pd,
    input  logic rail_sel,
    input  logic track_req,
    input  logic ch_out_req,
    input  logic ch_cm_req,
    input  real  vin,
    input  real  vrail,
    input  real  out,
    output real  selected
);

    // a logic without rail_sel leaves it unknown, which selects the sensor path
    logic picked;
    logic joined, divider_on;
    real plate, tap, level;

    assign picked = rail_sel === 1'b1;
    assign selected = picked ? level : vin;

    initial begin
        joined = 1'b0;
        divider_on = 1'b0;
        plate = 0.0;
        level = 0.0;
    end

    // the requests change at the rising edge and the model evaluates the phase 1 ns after it, so
    // the join is taken between the two and ch's plate just after the model
    always @(posedge clk) begin
        #0.5;
        if (picked && track_req && !joined) begin
            tap = RAIL_RATIO * vrail;
            level = tap - VCM + RAIL_SETTLE * (plate - (tap - VCM)) - (divider_on ? 0.0 : RAIL_RISE * tap);
        end else if (picked && track_req && !divider_on && !pd) begin
            // pd fell with ch on the tap; the wake that follows is far longer than a track
            level = RAIL_RATIO * vrail - VCM;
        end
        joined = picked && track_req;
        divider_on = picked && !pd;

        // ch's p plate against vcm: the input it tracks, or half of the output in p4
        #1;
        if (track_req)
            plate = picked ? level : 0.5 * vin;
        else if (ch_out_req && ch_cm_req)
            plate = 0.5 * out;
    end

endmodule

// runs the model with the conversion logic on a list of inputs and writes one code a line, and
// with +details=FILE also the eleven decisions and the residue held in c10 p4
module snocycle_model_run;
    parameter real VREF = 1.0;
    parameter real TH_HI = 0.25;
    parameter real TH_LO = -0.25;
    parameter real SAMPLE_ERROR = 0.0;
    parameter real SAMPLE_OFFSET = 0.0;
    parameter real GAIN_ERROR = 0.0;
    parameter real REF_ERROR = 0.0;
    parameter real CUBIC = 0.0;
    parameter real INPUT_CUBIC = 0.0;
    parameter real OFFSET = 0.0;
    parameter real FIRST_OFFSET = 0.0;
    parameter real FIRST_GAIN = 0.0;
    parameter real SWING_HI = 1.0e3;
    parameter real SWING_LO = -1.0e3;
    parameter real SLEW = 1.0e3;
    parameter real TAU = 0.0;
    parameter real SETTLE_TIME = 35.0;
    parameter real NOISE_RMS = 0.0;
    parameter real AZ_NOISE_RMS = 0.0;
    parameter int  SEED = 1;
    parameter real TCLK = 41.6667;
    parameter real VCM = 1.65;
    parameter real RAIL_RATIO = 0.5;
    parameter real RAIL_SETTLE = 0.0;
    parameter real RAIL_RISE = 0.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic pd = 1'b0;
    logic rail = 1'b0;
    real vin = 0.0;
    logic cmp_hi, cmp_lo;
    logic track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req, c1_sum_req;
    logic c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req, c2_cm_req, idle_req, az_req;
    logic refresh_req, sense_req, strobe_req;
    logic rail_sel;
    logic [9:0] code;
    logic valid;
    real out;

    real vrail = 0.0;
    real selected;

    snocycle_control control (.*);

    snocycle_rail_input #(.VCM(VCM), .RAIL_RATIO(RAIL_RATIO), .RAIL_SETTLE(RAIL_SETTLE), .RAIL_RISE(RAIL_RISE))
        rail_input (.*);

    snocycle_model #(
        .VREF(VREF), .TH_HI(TH_HI), .TH_LO(TH_LO),
        .SAMPLE_ERROR(SAMPLE_ERROR), .SAMPLE_OFFSET(SAMPLE_OFFSET),
        .GAIN_ERROR(GAIN_ERROR), .REF_ERROR(REF_ERROR), .CUBIC(CUBIC), .INPUT_CUBIC(INPUT_CUBIC), .OFFSET(OFFSET),
        .FIRST_OFFSET(FIRST_OFFSET), .FIRST_GAIN(FIRST_GAIN), .SWING_HI(SWING_HI), .SWING_LO(SWING_LO),
        .SLEW(SLEW), .TAU(TAU), .SETTLE_TIME(SETTLE_TIME),
        .NOISE_RMS(NOISE_RMS), .AZ_NOISE_RMS(AZ_NOISE_RMS), .SEED(SEED)
    ) model (.*, .vin(selected));

    always #(TCLK / 2.0) clk = !clk;

    string input_path, code_path, detail_path;
    int inputs, codes, details, count;
    logic more, rail_inputs;
    real x;
    int waiting = 0;

    // a logic that never moves rail_sel would leave a rail input waiting for ever
    always @(posedge clk)
        if (rail_inputs && rst_n) begin
            waiting++;
            if (waiting > 400) begin
                $display("error: no rail code in 400 clocks");
                $finish(1);
            end
        end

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
        details = 0;
        if ($value$plusargs("details=%s", detail_path)) begin
            details = $fopen(detail_path, "w");
            if (details == 0) begin
                $display("error: cannot open %s", detail_path);
                $finish(1);
            end
        end

        // inputs are (vinp - vinn) / Vref, each set while the loop tracks; with +rail they are vrail
        // in volts with the sensor input at zero, and each is the first conversion after the divider
        // turns on, as after reset, so rail falls and rises again between them
        rail_inputs = $test$plusargs("rail");
        count = 0;
        if ($fscanf(inputs, "%f", x) != 1) begin
            $display("error: no input in %s", input_path);
            $finish(1);
        end
        if (rail_inputs) begin
            vrail = x;
            rail = 1'b1;
        end else
            vin = x * VREF;
        #(1.9 * TCLK) rst_n = 1'b1;
        more = 1'b1;
        while (more) begin
            @(posedge valid);
            waiting = 0;
            if (rail_inputs && rail_sel !== 1'b1) begin
                $display("error: a rail code with rail_sel at %b", rail_sel);
                $finish(1);
            end
            $fdisplay(codes, "%0d", code);
            if (details != 0)
                $fdisplay(details, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.9e", code,
                    model.decision[0], model.decision[1], model.decision[2], model.decision[3],
                    model.decision[4], model.decision[5], model.decision[6], model.decision[7],
                    model.decision[8], model.decision[9], model.decision[10], model.held);
            count++;
            more = $fscanf(inputs, "%f", x) == 1;
            if (more && rail_inputs) begin
                rail = 1'b0;
                @(negedge rail_sel);
                vrail = x;
                rail = 1'b1;
            end else
                vin = more ? x * VREF : vin;
        end
        $fclose(codes);
        if (details != 0)
            $fclose(details);
        $display("conversions = %0d", count);
        $finish;
    end
endmodule

// requests of the conversion logic after every rising clock edge, with decisions set by the bench
module snocycle_model_sequence;
    parameter real TCLK = 41.6667;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic pd = 1'b0;
    logic rail = 1'b0;
    logic cmp_hi = 1'b0;
    logic cmp_lo = 1'b1;
    logic track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req, c1_sum_req;
    logic c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req, c2_cm_req, idle_req, az_req;
    logic refresh_req, sense_req, strobe_req;
    logic rail_sel;
    logic [9:0] code;
    logic valid;

    snocycle_control control (.*);

    always #(TCLK / 2.0) clk = !clk;

    string decisions;
    int strobes = 0;
    int edges = 0;
    int last_edge;

    function automatic string requests();
        return $sformatf("%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b",
            track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req, c1_sum_req,
            c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req, c2_cm_req, idle_req,
            az_req, refresh_req, sense_req, strobe_req);
    endfunction

    // one decision a strobe, p for +1, z for 0 and n for -1, set in the low half of p4
    always @(negedge clk)
        if (strobe_req) begin
            if (strobes >= decisions.len()) begin
                $display("error: strobe %0d has no decision", strobes);
                $finish(1);
            end
            case (decisions[strobes])
                "p": {cmp_hi, cmp_lo} = 2'b11;
                "z": {cmp_hi, cmp_lo} = 2'b01;
                "n": {cmp_hi, cmp_lo} = 2'b00;
                default: begin
                    $display("error: decision '%c' is not p, z or n", decisions[strobes]);
                    $finish(1);
                end
            endcase
            strobes++;
        end

    initial begin
        if (!$value$plusargs("decisions=%s", decisions) || !$value$plusargs("edges=%d", last_edge)) begin
            $display("error: +decisions=LIST and +edges=N are needed");
            $finish(1);
        end
        #(1.9 * TCLK) rst_n = 1'b1;
    end

    // edge 0 is the first rising edge, half a period in; a bench holds its requests from the start
    initial begin
        forever begin
            @(posedge clk);
            #1 $display("edge %0d %0d %0d %s", edges, control.cycle, control.phase, requests());
            edges++;
            if (edges > last_edge) begin
                $display("strobes = %0d", strobes);
                $finish;
            end
        end
    end
endmodule
