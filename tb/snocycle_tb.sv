`timescale 1ns/1ps

module snocycle_tb;
    localparam real TCLK = 41.6667;
    localparam int CONFIGS = 5;
    localparam int INPUTS = 16;

    // random en windows, pd pulses and rail changes from fixed seeds; +windows=N, +pulses=N and
    // +changes=N shorten the gate-level run, and at least one valid code is checked for every two
    // of each
    localparam int WINDOW_SEED = 7;
    localparam int PULSE_SEED = 11;
    localparam int RAIL_SEED = 13;
    int windows = 2000;
    int pulses = 200;
    int changes = 500;

    // clocks from the edge that ends tracking to the edge that raises valid, and of tracking
    localparam int LATENCY = 42;
    localparam int TRACK_CLOCKS = 7;
    // the wake budget, 4 us at 24 MHz
    localparam int WAKE_BUDGET = 96;
    // requests as c11 begins, the only state in which rail_sel may change
    localparam logic [17:0] AT_PRESET = 18'b110001000110110110;

    // threshold shifts by Vref/8, as bits: ideal, both up, both down, apart, together
    localparam logic [CONFIGS-1:0] MOVED = 5'b11110;
    localparam logic [CONFIGS-1:0] HI_UP = 5'b01010;
    localparam logic [CONFIGS-1:0] LO_UP = 5'b10010;

    // the sensor input and the rail input of the rail stage, at the centres of codes 194 and 588
    localparam real SENSOR_INPUT = -0.620117;
    localparam real RAIL_INPUT = 0.149414;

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
    logic rail = 1'b0;
    real vin = 0.0;
    logic [9:0] code [CONFIGS];
    logic valid [CONFIGS];

    // 0: the fixed inputs, 1: en windows, 2: pd pulses, 3: rail changes
    int stage = 0;
    int failures = 0;
    int stage_failures [4] = '{0, 0, 0, 0};
    int checked [4] = '{0, 0, 0, 0};
    int rail_codes = 0;

    // clocks since the last edge that saw en low or pd high, since pd rose or fell, and since
    // rail changed
    int enabled_clocks = 0;
    int pd_high_clocks = 0;
    int pd_low_clocks = 0;
    int rail_clocks = 0;
    logic last_rail = 1'b0;
    logic woken = 1'b1;

    always #(TCLK / 2.0) clk = !clk;

    function automatic int ideal_code(input real x);
        int code;
        code = int'($floor(512.0 * (1.0 + x)));
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    task automatic fail(input string message);
        $display("FAIL %0t: %s", $time, message);
        failures++;
        stage_failures[stage]++;
    endtask

    always @(posedge clk) begin
        enabled_clocks = (en && !pd) ? enabled_clocks + 1 : 0;
        pd_high_clocks = pd ? pd_high_clocks + 1 : 0;
        pd_low_clocks = pd ? 0 : pd_low_clocks + 1;
        rail_clocks = rail === last_rail ? rail_clocks + 1 : 0;
        last_rail = rail;
    end

    for (genvar i = 0; i < CONFIGS; i++) begin : converter
        logic cmp_hi, cmp_lo;
        logic track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req, c1_sum_req;
        logic c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req, c2_cm_req, idle_req, az_req;
        logic refresh_req, sense_req, strobe_req;
        logic rail_sel;
        real out;
        real selected;
        int high_clocks = 0;

        snocycle_control control (.*, .code(code[i]), .valid(valid[i]));
        localparam real SHIFT_HI = MOVED[i] ? (HI_UP[i] ? 0.125 : -0.125) : 0.0;
        localparam real SHIFT_LO = MOVED[i] ? (LO_UP[i] ? 0.125 : -0.125) : 0.0;

        // the selector in front of the sampling network
        always @* selected = rail_sel ? RAIL_INPUT : vin;

        snocycle_model #(.TH_HI(0.25 + SHIFT_HI), .TH_LO(-0.25 + SHIFT_LO)) model (.*, .vin(selected));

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

        // every valid in the en windows and pd pulses against the input that the model sampled
        // and the clocks since then; pd reaches the logic through two flip-flops, so a valid may
        // still rise at the first two edges that see it high
        real sampled;
        int since_sample = -1;
        logic was_tracking = 1'b0, was_valid = 1'b0;
        logic [17:0] requests, held;
        int expected, error;

        // rail_sel must stay put from the edge that starts tracking to the last strobe, which is
        // TRACK_CLOCKS + LATENCY - 1 edges up to LATENCY - 2 after the sample. A valid code also
        // needs rail steady at the pin from two edges before tracking, for its two flip-flops, to
        // LATENCY - 4 after the sample, since a later change is seen only in or after c10 p4.
        localparam int HOLD_CLOCKS = TRACK_CLOCKS + LATENCY - 1;
        localparam int RAIL_CLOCKS = TRACK_CLOCKS + LATENCY - 2;
        logic last_selection = 1'b0, held_selection = 1'b0, held_rail = 1'b0;
        int steady = 0, held_clocks = 0, rail_held_clocks = 0;

        assign requests = {track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req,
                           c1_sum_req, c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req,
                           c2_cm_req, idle_req, az_req, refresh_req, sense_req, strobe_req};

        // rail_sel is read at the falling edge, so that a routed select slower than the requests
        // still counts from its own rising edge
        always @(negedge clk) begin
            if (rail_sel !== last_selection) begin
                steady = 1;
                if (requests !== AT_PRESET)
                    fail($sformatf("config %0d: rail_sel changes outside the start of c11", i));
            end else begin
                steady++;
            end
            last_selection = rail_sel;
            if (since_sample == LATENCY - 2) begin
                held_selection = rail_sel;
                held_clocks = steady;
            end
        end

        always @(posedge clk) begin
            #1;
            if (was_tracking && !track_req) begin
                sampled = selected;
                since_sample = 0;
            end else if (since_sample >= 0) begin
                since_sample++;
            end
            if (since_sample == LATENCY - 4) begin
                held_rail = rail;
                rail_held_clocks = rail_clocks;
            end

            if (stage != 0) begin
                if (valid[i] && !was_valid) begin
                    expected = ideal_code(stage == 3 ? (held_selection ? RAIL_INPUT : SENSOR_INPUT) : sampled);
                    error = int'(code[i]) - expected;
                    if (since_sample != LATENCY)
                        fail($sformatf("config %0d: valid %0d clocks after the sample, not %0d", i, since_sample, LATENCY));
                    else if (stage == 3 && held_clocks < HOLD_CLOCKS)
                        fail($sformatf("config %0d: code %0d after rail_sel held for %0d clocks, not %0d", i, code[i], held_clocks, HOLD_CLOCKS));
                    else if (stage == 3 && (rail_held_clocks < RAIL_CLOCKS || held_rail !== held_selection))
                        fail($sformatf("config %0d: code %0d of a conversion during which rail changed", i, code[i]));
                    else if (stage == 3 && code[i] !== expected)
                        fail($sformatf("config %0d rail_sel %b: code %0d, not %0d", i, held_selection, code[i], expected));
                    else if (error > 1 || error < -1 || $isunknown(code[i]))
                        fail($sformatf("config %0d input %f: code %0d, ideal %0d", i, sampled, code[i], expected));
                    if (pd_high_clocks > 2)
                        fail($sformatf("config %0d: valid with pd high for %0d clocks", i, pd_high_clocks));
                    if (i == 0)
                        checked[stage]++;
                    if (i == 0 && stage == 3 && held_selection)
                        rail_codes++;
                    if (i == 0 && !pd)
                        woken = 1'b1;
                end else if (since_sample == LATENCY && enabled_clocks >= LATENCY + 4 && rail_clocks >= LATENCY + 4) begin
                    fail($sformatf("config %0d: no valid %0d clocks after the sample with en high and rail steady", i, LATENCY));
                end

                // the phase generator stays static from the third edge with pd high
                if (pd_high_clocks > 3 && requests !== held)
                    fail($sformatf("config %0d: requests change with pd high for %0d clocks", i, pd_high_clocks));

                if (i == 0 && stage == 2 && !woken && !pd && pd_low_clocks > WAKE_BUDGET) begin
                    fail($sformatf("no valid within %0d clocks of pd falling", WAKE_BUDGET));
                    woken = 1'b1;
                end
            end
            was_tracking = track_req;
            was_valid = valid[i];
            held = requests;
        end
    end

    // en and pd change half a period away from the rising edges, the input after every edge
    int seed;

    function automatic int below(input int n);
        return ($random(seed) & 32'h7fffffff) % n;
    endfunction

    task automatic clocks(input int count);
        repeat (count) begin
            @(negedge clk);
            vin = 2.0 * below(1 << 20) / real'(1 << 20) - 1.0;
        end
    endtask

    task automatic hold(input int count);
        repeat (count) @(negedge clk);
    endtask

    // code of each converter at its valid, against the input it sampled
    initial begin
        int expected, error;
        void'($value$plusargs("windows=%d", windows));
        void'($value$plusargs("pulses=%d", pulses));
        void'($value$plusargs("changes=%d", changes));
        vin = input_at(0);
        #(1.9 * TCLK) rst_n = 1'b1;
        for (int n = 0; n < INPUTS; n++) begin
            fork : wait_valid
                @(posedge valid[0]);
                begin
                    #(60 * TCLK);
                    fail($sformatf("input %0d: no valid within 60 clocks", n));
                end
            join_any
            disable wait_valid;
            #1;
            checked[0]++;
            expected = ideal_code(input_at(n));
            for (int i = 0; i < CONFIGS; i++) begin
                if (!valid[i])
                    fail($sformatf("config %0d input %f: valid missing", i, input_at(n)));
                error = int'(code[i]) - expected;
                if (error > 1 || error < -1 || $isunknown(code[i]))
                    fail($sformatf("config %0d input %f: code %0d, ideal %0d", i, input_at(n), code[i], expected));
            end
            if (n + 1 < INPUTS)
                vin = input_at(n + 1);
        end

        // en low for one to four clocks, mostly one, and high for up to 240 clocks
        stage = 1;
        seed = WINDOW_SEED;
        for (int w = 0; w < windows; w++) begin
            en = 1'b0;
            clocks(below(2) == 0 ? 1 : 1 + below(4));
            en = 1'b1;
            clocks(below(2) == 0 ? 1 + below(48) : 48 + below(193));
        end
        clocks(LATENCY + 10);

        // pd high for up to 100 clocks, then low for up to 200 with en high throughout
        stage = 2;
        seed = PULSE_SEED;
        for (int p = 0; p < pulses; p++) begin
            pd = 1'b1;
            woken = 1'b0;
            clocks(1 + below(100));
            pd = 1'b0;
            clocks(1 + below(200));
        end
        clocks(WAKE_BUDGET + 10);

        // rail steady for up to 240 clocks, with en high, pd low and both inputs fixed; the sensor
        // input is set one conversion ahead, so that no code of the stage saw a random input
        vin = SENSOR_INPUT;
        hold(TRACK_CLOCKS + LATENCY + 10);
        stage = 3;
        seed = RAIL_SEED;
        for (int c = 0; c < changes; c++) begin
            rail = !rail;
            hold(below(2) == 0 ? 1 + below(48) : 48 + below(193));
        end
        hold(TRACK_CLOCKS + LATENCY + 10);

        stage = 0;
        if (checked[1] < windows / 2)
            fail($sformatf("%0d codes checked in %0d en windows", checked[1], windows));
        if (checked[2] < pulses / 2)
            fail($sformatf("%0d codes checked after %0d pd pulses", checked[2], pulses));
        if (checked[3] < changes / 2)
            fail($sformatf("%0d codes checked after %0d rail changes", checked[3], changes));
        if (rail_codes < changes / 8 || checked[3] - rail_codes < changes / 8)
            fail($sformatf("%0d rail and %0d sensor codes after %0d rail changes", rail_codes, checked[3] - rail_codes, changes));
        $display("fixed inputs: %0d codes, %0d failures", checked[0], stage_failures[0]);
        $display("en windows: %0d codes, %0d failures", checked[1], stage_failures[1]);
        $display("pd pulses: %0d codes, %0d failures", checked[2], stage_failures[2]);
        $display("rail changes: %0d codes (%0d of the rail), %0d failures", checked[3], rail_codes, stage_failures[3]);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
