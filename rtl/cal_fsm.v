// Calibration FSM of the clock generator's ring oscillator
//
// The FSM sets the ring's trim by successive approximation, MSB first. Each
// decision counts cycles of the reference clock over a whole number of ring
// periods, after the ring has settled at the trial code, and a count at or
// above TARGET means the ring runs at or under the target frequency, so the
// trial bit is kept. One last window measures the neighbour of the chosen
// code and the nearer of the two in frequency is held, with done high.
//
// We count reference cycles over ring periods (reciprocal counting) rather
// than ring cycles in a reference window, because the resolution is then set
// by the reference frequency and a fine decision takes a few ring periods
// instead of hundreds, which is what keeps the transistor-level calibration
// transient short. The windows grow from 2**COARSE_LOG2 periods for the MSB
// to 2**FINE_LOG2, and counts of the shorter windows are scaled up to the
// fine window before the comparison. A window that has not seen its ring
// edges after twice its nominal length ends as a slow ring, so a stopped
// ring drives the code to the top and the search still ends. The reference
// frequency, windows and target come from designs/clkgen.tcl.

`timescale 1ns / 1ps

module cal_fsm #(
    parameter integer BITS = 5,
    parameter integer TARGET = 0,
    parameter integer COARSE_LOG2 = 0,
    parameter integer FINE_LOG2 = 0,
    parameter integer SETTLE = 0
) (
    input ref_clk,
    input ring,
    input rst,
    output reg [BITS-1:0] trim,
    output reg done,
    output reg [3:0] windows
);
    localparam WIDTH = 16;
    localparam [WIDTH-1:0] FULL = {WIDTH{1'b1}};
    localparam [BITS-1:0] TOP = {BITS{1'b1}};
    localparam [WIDTH-1:0] TARGET_COUNT = TARGET[WIDTH-1:0];
    localparam [3:0] COARSE = COARSE_LOG2[3:0];
    localparam [3:0] FINE = FINE_LOG2[3:0];
    localparam [7:0] SETTLE_EDGES = SETTLE[7:0];
    localparam [BITS-1:0] MSB = {1'b1, {(BITS - 1){1'b0}}};

    initial begin
        if (TARGET <= 0 || COARSE_LOG2 < 0 || FINE_LOG2 < COARSE_LOG2 || FINE_LOG2 < 1 || FINE_LOG2 > 6
                || FINE_LOG2 - COARSE_LOG2 > BITS - 1 || SETTLE < 1 || SETTLE > 64
                || 2 * TARGET * (2 ** COARSE_LOG2 + SETTLE) >= 2 ** (WIDTH + COARSE_LOG2))
            $fatal(1, "cal_fsm: parameters out of range (TARGET %0d, COARSE_LOG2 %0d, FINE_LOG2 %0d, SETTLE %0d)",
                TARGET, COARSE_LOG2, FINE_LOG2, SETTLE);
    end

    // Ring edges in the reference domain. The first window skips at least
    // one edge, which may be the ring's level at the release of rst.
    // Counts scaled from the shortest window and the time-out of every
    // window stay inside WIDTH bits, which the parameter check holds.
    reg [2:0] ring_sync;
    wire ring_rise = ring_sync[1] && !ring_sync[2];

    // search state
    reg [BITS-1:0] code;
    reg [BITS-1:0] bit_mask;
    reg rounding;
    reg last_slow;
    reg [WIDTH-1:0] last_count;

    // window
    reg [3:0] window_log2;
    reg [WIDTH-1:0] elapsed;
    reg [WIDTH-1:0] start;
    reg [7:0] edges;

    wire [7:0] periods = 8'd1 << window_log2;
    wire [31:0] nominal = ({24'd0, SETTLE_EDGES} + {24'd0, periods}) * {16'd0, TARGET_COUNT};
    wire [31:0] limit = nominal >> (FINE - 4'd1);
    wire window_end = ring_rise && edges == SETTLE_EDGES + periods;
    wire timed_out = {16'd0, elapsed} >= limit;
    wire [WIDTH-1:0] measured = timed_out ? FULL : (elapsed - start) << (FINE - window_log2);
    wire slow = measured >= TARGET_COUNT;
    wire [BITS-1:0] kept = slow ? trim : code;

    // rounding: the count of the chosen code and of the code above it, and
    // their frequency errors scaled by both counts
    wire [WIDTH-1:0] low_count = last_slow ? last_count : measured;
    wire [WIDTH-1:0] high_count = last_slow ? measured : last_count;
    wire signed [35:0] low_wide = {20'd0, low_count};
    wire signed [35:0] high_wide = {20'd0, high_count};
    wire signed [35:0] target_wide = {20'd0, TARGET_COUNT};
    wire signed [35:0] low_miss = (low_wide - target_wide) * high_wide;
    wire signed [35:0] high_miss = (target_wide - high_wide) * low_wide;

    always @(posedge ref_clk) begin
        if (rst)
            ring_sync <= 3'b000;
        else
            ring_sync <= {ring_sync[1:0], ring};
    end

    always @(posedge ref_clk) begin
        if (rst) begin
            code <= {BITS{1'b0}};
            trim <= MSB;
            bit_mask <= MSB;
            rounding <= 1'b0;
            last_slow <= 1'b0;
            last_count <= {WIDTH{1'b0}};
            done <= 1'b0;
            windows <= 4'd0;
            window_log2 <= COARSE;
            elapsed <= {WIDTH{1'b0}};
            start <= {WIDTH{1'b0}};
            edges <= 8'd0;
        end else if (!done) begin
            elapsed <= elapsed + 1'b1;
            if (ring_rise) begin
                edges <= edges + 1'b1;
                if (edges == SETTLE_EDGES)
                    start <= elapsed;
            end

            if (window_end || timed_out) begin
                windows <= windows + 1'b1;
                elapsed <= {WIDTH{1'b0}};
                edges <= 8'd0;
                if (window_log2 < FINE)
                    window_log2 <= window_log2 + 1'b1;

                if (rounding) begin
                    trim <= high_miss < low_miss ? code + 1'b1 : code;
                    done <= 1'b1;
                end else if (bit_mask != 1) begin
                    code <= kept;
                    bit_mask <= bit_mask >> 1;
                    trim <= kept | (bit_mask >> 1);
                end else begin
                    code <= kept;
                    last_slow <= slow;
                    last_count <= measured;
                    if (kept == TOP) begin
                        done <= 1'b1;
                    end else begin
                        rounding <= 1'b1;
                        window_log2 <= FINE;
                        trim <= slow ? trim + 1'b1 : code;
                    end
                end
            end
        end
    end
endmodule
