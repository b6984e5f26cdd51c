// =============================================================================
// calibration.sv   Two-channel start-up trim search against the reference
// =============================================================================

`timescale 1ns / 1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       recal,
    input  logic       spike_tx,
    input  logic       spike_rx,
    output logic       cal,
    output logic [4:0] trim_tx,
    output logic [4:0] trim_rx,
    output logic       range_tx,
    output logic       range_rx,
    output logic       done
);

    localparam int GUARD_CYCLES  = 64;
    localparam int WINDOW_CYCLES = 2048;
    localparam int TRIAL_CYCLES  = GUARD_CYCLES + WINDOW_CYCLES;

    // -------------------------------------------------------------------------
    // Reset synchroniser and recal edge, on the free-running clock
    // -------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // recal is sampled once and compared with the previous sample, so a
    // rising edge gives a request of one cycle. Both samples reset high, so
    // a level held through reset is not taken as an edge.
    logic [1:0] recal_sample;
    logic       recal_request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) recal_sample <= 2'b11;
        else          recal_sample <= {recal_sample[0], recal};

    assign recal_request = recal_sample[0] & ~recal_sample[1];

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------

    // The calibration registers stop after done and run again on a recal
    // request. The edge that sets done is the last one through the gate.
    logic calibration_clock;

    calibration_clock_gate gate (
        .clk    (clk),
        .enable (~done | recal_request),
        .gated  (calibration_clock)
    );

    // -------------------------------------------------------------------------
    // Trial timing
    // -------------------------------------------------------------------------

    // start is the first cycle after reset release, or a recal request
    logic        start;
    logic [11:0] phase;
    logic        in_window;
    logic        window_end;

    assign start      = (~cal & ~done) | recal_request;
    assign in_window  = cal && phase >= 12'(GUARD_CYCLES);
    assign window_end = cal && phase == 12'(TRIAL_CYCLES - 1);

    always_ff @(posedge calibration_clock or negedge reset_n)
        if (!reset_n)                 phase <= '0;
        else if (start || window_end) phase <= '0;
        else if (cal)                 phase <= phase + 12'd1;

    // -------------------------------------------------------------------------
    // Channels
    // -------------------------------------------------------------------------

    // bit_mask is the bit under trial, zero in the sixth window
    logic [4:0] bit_mask;
    logic       finishing_tx;
    logic       finishing_rx;
    logic       missed_tx;
    logic       missed_rx;

    calibration_channel channel_tx (
        .clock       (calibration_clock),
        .reset_n     (reset_n),
        .rst_n       (rst_n),
        .spike       (spike_tx),
        .start       (start),
        .in_window   (in_window),
        .window_end  (window_end),
        .bit_mask    (bit_mask),
        .trim        (trim_tx),
        .finishing   (finishing_tx),
        .missed      (missed_tx)
    );

    calibration_channel channel_rx (
        .clock       (calibration_clock),
        .reset_n     (reset_n),
        .rst_n       (rst_n),
        .spike       (spike_rx),
        .start       (start),
        .in_window   (in_window),
        .window_end  (window_end),
        .bit_mask    (bit_mask),
        .trim        (trim_rx),
        .finishing   (finishing_rx),
        .missed      (missed_rx)
    );

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    always_ff @(posedge calibration_clock or negedge reset_n)
        if (!reset_n) begin
            cal      <= 1'b0;
            done     <= 1'b0;
            bit_mask <= 5'b10000;
        end else if (start) begin
            cal      <= 1'b1;
            done     <= 1'b0;
            bit_mask <= 5'b10000;
        end else if (window_end) begin
            bit_mask <= bit_mask >> 1;
            if (finishing_tx && finishing_rx) begin
                cal  <= 1'b0;
                done <= 1'b1;
            end
        end

    assign range_tx = done & missed_tx;
    assign range_rx = done & missed_rx;

endmodule

// =============================================================================
// One channel's spike count, trim search and range check
// =============================================================================

module calibration_channel (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       rst_n,
    input  logic       spike,
    input  logic       start,
    input  logic       in_window,
    input  logic       window_end,
    input  logic [4:0] bit_mask,
    output logic [4:0] trim,
    output logic       finishing,
    output logic       missed
);

    localparam int TARGET  = 256;
    localparam int MISSING = 16;

    // -------------------------------------------------------------------------
    // Spike toggle, synchroniser and count
    // -------------------------------------------------------------------------

    // The toggle is released straight from rst_n, asynchronously to the
    // spike. A recovery miss can only lose or add one toggle in the first
    // guard interval, where edges are not counted. It keeps toggling while
    // the clock is stopped, and the stale edge that this leaves for the
    // next start also falls in a guard interval.
    logic        toggle;
    logic [1:0]  toggle_sync;
    logic        toggle_last;
    logic        spike_edge;
    logic [11:0] spike_count;
    logic [11:0] window_count;

    always_ff @(posedge spike or negedge rst_n)
        if (!rst_n) toggle <= 1'b0;
        else        toggle <= ~toggle;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            toggle_sync <= 2'b00;
            toggle_last <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[0], toggle};
            toggle_last <= toggle_sync[1];
        end

    assign spike_edge = toggle_sync[1] ^ toggle_last;

    // One edge at most per cycle, so 12 bits hold any window's count
    assign window_count = spike_count + {11'd0, in_window & spike_edge};

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)                 spike_count <= '0;
        else if (start || window_end) spike_count <= '0;
        else                          spike_count <= window_count;

    // -------------------------------------------------------------------------
    // Successive approximation
    // -------------------------------------------------------------------------

    // result holds the kept bits (c). The sixth window, at code 0, only runs
    // when every bit was rejected. Its count goes to count_kept whatever its
    // value, as the count at c = 0. A finished channel records nothing more,
    // so its final code, worked out again from the held counts at each
    // window end, stays put while the other channel takes its sixth window.
    logic [4:0]  result;
    logic [11:0] count_kept;
    logic [7:0]  count_rejected;
    logic        finished;

    logic        sixth;
    logic        record;
    logic        keep;
    logic [4:0]  result_next;
    logic [4:0]  mask_next;
    logic [11:0] kept_next;
    logic [7:0]  rejected_next;
    logic        take_upper;
    logic [4:0]  final_code;

    assign sixth         = bit_mask == 5'd0;
    assign record        = window_end && !finished;
    assign keep          = window_count >= 12'(TARGET);
    assign mask_next     = bit_mask >> 1;
    assign result_next   = record && keep ? trim : result;
    assign kept_next     = record && (keep || sixth) ? window_count : count_kept;
    assign rejected_next = record && !keep && !sixth ? window_count[7:0] : count_rejected;
    assign finishing     = finished
                         || (window_end && (sixth || (bit_mask == 5'd1 && result_next != 5'd0)));

    // c + 1 is nearer to the target when the counts of c and c + 1 add to
    // more than twice the target. A tie keeps c.
    assign take_upper = {1'b0, kept_next} + {5'd0, rejected_next} > 13'(2 * TARGET)
                        && result_next != 5'd31;
    assign final_code = result_next + {4'd0, take_upper};

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            trim           <= 5'b10000;
            result         <= '0;
            count_kept     <= '0;
            count_rejected <= '0;
            finished       <= 1'b0;
        end else if (start) begin
            trim           <= 5'b10000;
            result         <= '0;
            count_kept     <= '0;
            count_rejected <= '0;
            finished       <= 1'b0;
        end else if (window_end) begin
            result         <= result_next;
            count_kept     <= kept_next;
            count_rejected <= rejected_next;
            finished       <= finishing;
            if (finishing)             trim <= final_code;
            else if (mask_next != '0)  trim <= result_next | mask_next;
            else                       trim <= 5'd0;
        end

    // -------------------------------------------------------------------------
    // Range check
    // -------------------------------------------------------------------------

    // A count misses when 2 |count - 256| > |neighbour - count| + 2, that is
    // by more than half a trim step plus one count, the step taken from the
    // channel's own counts.
    function automatic logic misses(input logic [11:0] count, input logic [11:0] neighbour);
        logic [12:0] error;
        logic [12:0] step;
        error = count >= 12'(TARGET) ? 13'(count) - 13'(TARGET) : 13'(TARGET) - 13'(count);
        step  = neighbour >= count ? 13'(neighbour) - 13'(count) : 13'(count) - 13'(neighbour);
        return {error, 1'b0} > {1'b0, step} + 14'd2;
    endfunction

    // Code 0 is judged in the sixth window against count(1), the last
    // rejected trial. Code 31 is judged in the fifth trial against count(30),
    // the fourth trial, which is still the kept count then.
    logic [11:0] neighbour;
    logic        at_end;
    logic        out_of_reach;
    logic        reference_missing;

    assign neighbour         = sixth ? {4'd0, count_rejected} : count_kept;
    assign at_end            = sixth ? final_code == 5'd0 : trim == 5'd31 && final_code == 5'd31;
    assign out_of_reach      = at_end && misses(window_count, neighbour);
    assign reference_missing = window_count < 12'(MISSING);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)    missed <= 1'b0;
        else if (start)  missed <= 1'b0;
        else if (record) missed <= missed | reference_missing | out_of_reach;

endmodule

// =============================================================================
// Latch-based clock gate
// =============================================================================

// The kit's integrated gate cell is placed by name, because the platform
// lists it as don't-use and synthesis never maps a latch and AND gate onto
// it. The cell's own gating check then times the enable. Icarus runs the
// equivalent latch and AND gate.
module calibration_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 integrated_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched <= enable;

    assign gated = clk & enable_latched;
`endif

endmodule
