// =============================================================================
// calibration.sv   Start-up trim search against the reference
// =============================================================================

`timescale 1ns / 1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       spike,
    output logic       cal,
    output logic [4:0] trim,
    output logic       done
);

    localparam int GUARD_CYCLES  = 64;
    localparam int WINDOW_CYCLES = 2048;
    localparam int TRIAL_CYCLES  = GUARD_CYCLES + WINDOW_CYCLES;
    localparam int TARGET        = 256;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Spike toggle and synchroniser
    // -------------------------------------------------------------------------

    // The toggle is released straight from rst_n, asynchronously to the
    // spike. A recovery miss can only lose or add one toggle in the first
    // guard interval, where edges are not counted.
    logic       toggle;
    logic [1:0] toggle_sync;
    logic       toggle_last;
    logic       spike_edge;

    always_ff @(posedge spike or negedge rst_n)
        if (!rst_n) toggle <= 1'b0;
        else        toggle <= ~toggle;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            toggle_sync <= 2'b00;
            toggle_last <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[0], toggle};
            toggle_last <= toggle_sync[1];
        end

    assign spike_edge = toggle_sync[1] ^ toggle_last;

    // -------------------------------------------------------------------------
    // Trial timing and spike count
    // -------------------------------------------------------------------------

    // One edge at most per cycle, so 12 bits hold any window's count.
    logic [11:0] phase;
    logic [11:0] spike_count;
    logic [11:0] window_count;
    logic        in_window;
    logic        window_end;

    assign in_window    = phase >= 12'(GUARD_CYCLES);
    assign window_end   = phase == 12'(TRIAL_CYCLES - 1);
    assign window_count = spike_count + {11'd0, in_window & spike_edge};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase       <= '0;
            spike_count <= '0;
        end else if (cal) begin
            if (window_end) begin
                phase       <= '0;
                spike_count <= '0;
            end else begin
                phase       <= phase + 12'd1;
                spike_count <= window_count;
            end
        end

    // -------------------------------------------------------------------------
    // Successive approximation
    // -------------------------------------------------------------------------

    // bit_mask is the bit under trial. It is zero in the extra window at
    // code 0, which is only run when every bit was rejected.
    logic        started;
    logic [4:0]  bit_mask;
    logic [4:0]  result;
    logic [11:0] count_kept;
    logic [7:0]  count_rejected;

    logic        keep;
    logic [4:0]  result_next;
    logic [4:0]  mask_next;
    logic [11:0] count_low;
    logic [7:0]  count_high;
    logic [12:0] count_sum;
    logic        take_upper;

    assign keep        = window_count >= 12'(TARGET);
    assign result_next = keep ? trim : result;
    assign mask_next   = bit_mask >> 1;

    // Counts of the final code c and of c + 1
    assign count_low  = (bit_mask == 5'd0 || keep) ? window_count   : count_kept;
    assign count_high = (bit_mask == 5'd0 || keep) ? count_rejected : window_count[7:0];

    // c + 1 is nearer to the target when the two counts add to more than
    // twice the target. A tie keeps c, whose count is at or above it.
    assign count_sum  = {1'b0, count_low} + {5'd0, count_high};
    assign take_upper = count_sum > 13'(2 * TARGET) && result_next != 5'd31;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            started        <= 1'b0;
            cal            <= 1'b0;
            done           <= 1'b0;
            trim           <= 5'b10000;
            bit_mask       <= 5'b10000;
            result         <= 5'd0;
            count_kept     <= '0;
            count_rejected <= '0;
        end else if (!started) begin
            started <= 1'b1;
            cal     <= 1'b1;
        end else if (cal && window_end) begin

            // Record the trial
            if (keep) count_kept     <= window_count;
            else      count_rejected <= window_count[7:0];
            result   <= result_next;
            bit_mask <= mask_next;

            // Next trial, extra window or final code
            if (mask_next != 5'd0) begin
                trim <= result_next | mask_next;
            end else if (bit_mask != 5'd0 && result_next == 5'd0) begin
                trim <= 5'd0;
            end else begin
                trim <= result_next + {4'd0, take_upper};
                cal  <= 1'b0;
                done <= 1'b1;
            end
        end

endmodule
