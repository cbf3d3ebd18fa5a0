`timescale 1ns/1ps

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

    localparam int LAST_CYCLE = 11;

    // clocks from the fall of pd until the bias has settled; the slow speed cuts the bias
    // currents by eight and runs the clock eight times slower, so one count serves both
    localparam int WAKE_CLOCKS = 24;
    localparam int WAKE_BITS = $clog2(WAKE_CLOCKS + 1);

    // request bit order, also the order of the output assignment below
    localparam int TRACK = 17, CH_CM = 16, CH_OUT = 15, CH_SUM = 14, C1_OUT = 13, C1_CM = 12,
                   C1_SUM = 11, C1_REFP = 10, C1_REFN = 9, C1_REFCM = 8, C2_SUM = 7, C2_OUT = 6,
                   C2_CM = 5, IDLE = 4, AZ = 3, REFRESH = 2, SENSE = 1, STROBE = 0;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [1:0]  enable_sync;
    logic        enable;
    logic [1:0]  power_down_sync;
    logic        power_down;
    logic [1:0]  rail_sync;
    logic        rail_held;
    logic [WAKE_BITS-1:0] wake;
    logic        asleep;
    logic        armed;
    logic [3:0]  cycle, next_cycle;
    logic [1:0]  phase, next_phase;
    logic        decision_up, decision_down;
    logic        next_up, next_down;
    logic        pending, first_pending, last_pending;
    logic signed [12:0] acc, next_acc;
    logic [17:0] requests, next_requests;

    // reset asserts at once and releases on a clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], en};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) power_down_sync <= 2'b00;
        else          power_down_sync <= {power_down_sync[0], pd};
    assign power_down = power_down_sync[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) rail_sync <= 2'b00;
        else          rail_sync <= {rail_sync[0], rail};

    // power-down acts as en low, and for WAKE_CLOCKS after it as well
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)         wake <= '0;
        else if (power_down)  wake <= WAKE_BITS'(WAKE_CLOCKS);
        else if (wake != '0)  wake <= wake - 1'b1;
    assign asleep = power_down || wake != '0;

    // a rail that differs from the selection acts as en low, so that no conversion mixes two inputs
    assign rail_held = rail_sync[1] == rail_sel;
    assign enable = enable_sync[1] && !asleep && rail_held;

    wire strobed = cycle <= 4'd10 && phase == 2'd3;
    wire compare_up = cmp_hi;
    wire compare_down = !cmp_hi && !cmp_lo;

    // sequence
    always_comb begin
        next_phase = phase + 2'd1;
        next_cycle = cycle;
        if (phase == 2'd3)
            next_cycle = (cycle == LAST_CYCLE) ? (armed ? 4'd0 : 4'd11) : cycle + 4'd1;
        if (!enable)
            next_cycle = 4'd11;
    end

    // the selector and divider switch only as c11 begins, so the tap has the whole track time
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                                       rail_sel <= 1'b0;
        else if (phase == 2'd3 && next_cycle == LAST_CYCLE) rail_sel <= rail_sync[1];

    // a conversion starts only after a whole track cycle with en high
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                                  armed <= 1'b0;
        else if (!enable)                              armed <= 1'b0;
        else if (cycle == LAST_CYCLE && phase == 2'd3) armed <= 1'b0;
        else if (cycle == LAST_CYCLE && phase == 2'd0) armed <= 1'b1;

    // the raw decisions go straight into flip-flops at the edge that ends p4, and the
    // accumulator adds them one clock later, so that no adder lies behind cmp_hi and cmp_lo
    always_comb begin
        next_up = strobed ? compare_up : decision_up;
        next_down = strobed ? compare_down : decision_down;
        next_acc = acc;
        if (pending)
            next_acc = (first_pending ? 13'sd0 : acc <<< 1)
                     + (decision_up ? 13'sd1 : decision_down ? -13'sd1 : 13'sd0);
    end

    function automatic logic [17:0] decode(input logic [3:0] c, input logic [1:0] p,
                                           input logic up, input logic down);
        logic [17:0] r;
        logic tracking, handover, bit_cycle, preset, zeroing;
        tracking  = c == LAST_CYCLE || (c == 4'd0 && p != 2'd3);
        handover  = (c == 4'd0 && p == 2'd3) || (c == 4'd1 && p == 2'd0);
        bit_cycle = c >= 4'd1 && c <= 4'd10;
        preset    = c == LAST_CYCLE && !p[1];
        zeroing   = (c == LAST_CYCLE && p[1]) || (c == 4'd0 && !p[1]);
        r = '0;
        r[TRACK]    = tracking;
        r[IDLE]     = tracking;
        r[CH_CM]    = tracking || (bit_cycle && p == 2'd3) || (c >= 4'd2 && bit_cycle && p == 2'd0);
        r[CH_OUT]   = (c == 4'd0 && p == 2'd3) || (bit_cycle && p != 2'd1);
        r[C1_OUT]   = r[CH_OUT];
        r[CH_SUM]   = handover || (bit_cycle && p == 2'd2);
        r[C1_CM]    = tracking || handover || (bit_cycle && p == 2'd2);
        r[C1_SUM]   = bit_cycle && (p == 2'd1 || p == 2'd3 || (c >= 4'd2 && p == 2'd0));
        r[C1_REFP]  = bit_cycle && p == 2'd1 && up;
        r[C1_REFN]  = bit_cycle && p == 2'd1 && down;
        r[C1_REFCM] = tracking || (bit_cycle && p == 2'd1 && !up && !down);
        r[C2_SUM]   = !(bit_cycle && p == 2'd2);
        r[C2_OUT]   = bit_cycle && p == 2'd1;
        r[C2_CM]    = tracking || handover || (bit_cycle && (p == 2'd0 || p == 2'd3));
        r[AZ]       = zeroing;
        r[REFRESH]  = !p[0] || preset;
        r[SENSE]    = p[0] || preset;
        r[STROBE]   = c <= 4'd10 && p == 2'd3;
        return r;
    endfunction

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cycle <= 4'd11;
            phase <= 2'd0;
            decision_up <= 1'b0;
            decision_down <= 1'b0;
            pending <= 1'b0;
            first_pending <= 1'b0;
            last_pending <= 1'b0;
            acc <= '0;
        end else begin
            cycle <= next_cycle;
            phase <= next_phase;
            decision_up <= next_up;
            decision_down <= next_down;
            pending <= strobed;
            first_pending <= strobed && cycle == 4'd0;
            last_pending <= strobed && cycle == 4'd10;
            acc <= next_acc;
        end

    // in power-down every request holds the reset pattern, so the phase generator is static
    localparam logic [17:0] AT_RESET = decode(4'd11, 2'd0, 1'b0, 1'b0);
    assign next_requests = asleep ? AT_RESET : decode(next_cycle, next_phase, next_up, next_down);

    // every request comes from its own flip-flop, which synthesis would otherwise share between
    // equal requests (track and idle, ch_out and c1_out). A request that is high at reset stores
    // its complement in an sg13g2_dfrbp_1 and leaves from Q_N, because a mapped set flip-flop
    // adds an inverter after Q and arrives last; the Q_N stage is the same inverter as the Q
    // stage of sg13g2_dfrbpq_1 that drives the other requests.
`ifdef SYNTHESIS
    for (genvar n = 0; n < 18; n++) begin : request
        if (AT_RESET[n]) begin : high
            (* keep *) sg13g2_dfrbp_1 flop (.CLK(clk), .RESET_B(reset_n), .D(!next_requests[n]),
                                            .Q(), .Q_N(requests[n]));
        end else begin : low
            (* keep *) sg13g2_dfrbpq_1 flop (.CLK(clk), .RESET_B(reset_n), .D(next_requests[n]),
                                             .Q(requests[n]));
        end
    end
`else
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) requests <= AT_RESET;
        else          requests <= next_requests;
`endif

    // code and valid for one clock from c11 p2, once the decision of c10 is added; a dip of en
    // also reaches c11 with a decision pending, but with only part of the conversion behind it
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (enable && last_pending) begin
                code <= clip(next_acc);
                valid <= 1'b1;
            end
        end

    function automatic logic [9:0] clip(input logic signed [12:0] value);
        logic signed [13:0] shifted;
        shifted = (14'(value) + 14'sd2048) >>> 2;
        if (shifted < 0)          return 10'd0;
        else if (shifted > 1023)  return 10'd1023;
        else                      return shifted[9:0];
    endfunction

    assign {track_req, ch_cm_req, ch_out_req, ch_sum_req, c1_out_req, c1_cm_req, c1_sum_req,
            c1_refp_req, c1_refn_req, c1_refcm_req, c2_sum_req, c2_out_req, c2_cm_req, idle_req,
            az_req, refresh_req, sense_req, strobe_req} = requests;

endmodule
