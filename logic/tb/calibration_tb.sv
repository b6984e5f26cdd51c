// =============================================================================
// calibration_tb.sv   Two-channel calibration cases and their figures
// =============================================================================

`timescale 1ns / 1ps

module calibration_tb;

    localparam real CLOCK_NS  = 125.0;
    localparam real END_NS    = 3.8e6;
    localparam int  SWEEP     = 28;

    logic clk;

    initial clk = 1'b0;
    always #(CLOCK_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Gain sweep on the model
    // -------------------------------------------------------------------------

    // tx rises from 0.60 and rx falls from 1.70 in steps of 0.04, so the two
    // channels differ in every case and cover 0.60 to 1.70 in steps of 0.02
    // between them. Scale 0.80 to 1.25 covers the corners' untrimmed rate.
    // Below about 0.72 and above about 1.44 the trim runs out of reach and
    // the range flag must rise. Each window gets the model's count rounded
    // to a whole spike, because about a third of these gains leave some
    // window within one count of a decision, where the model's own spikes
    // would decide by their phase.
    integer sweep_failures = 0;
    integer sweep_edges    = 0;

    for (genvar index = 0; index < SWEEP; index++) begin : sweep
        calibration_case #(
            .NAME     ("sweep"),
            .TX_TABLE (1), .TX_SHAPED (1), .TX_SCALE (0.60 + 0.04 * index),
            .RX_TABLE (1), .RX_SHAPED (1), .RX_SCALE (1.70 - 0.04 * index),
            .END_NS   (END_NS)
        ) run (.clk(clk));

        initial begin
            #(END_NS + 0.5);
            sweep_failures = sweep_failures + run.failures;
            sweep_edges    = sweep_edges + run.stopped_edges;
        end
    end

    // Nominal gain, and a leaky tx with a slow trip and a strong reference path
    calibration_case #(.NAME("nominal"), .TX_SCALE(1.00), .RX_SCALE(1.10), .END_NS(END_NS))
        nominal (.clk(clk));
    calibration_case #(.NAME("leaky"), .TX_SCALE(0.99), .TX_I_LEAK(5e-9), .TX_T_TRIP_LOW(60e-9),
                       .TX_GAIN_REF(1.03), .RX_SCALE(0.95), .END_NS(END_NS))
        leaky (.clk(clk));

    // -------------------------------------------------------------------------
    // Ends of the trim and ties, exact counts
    // -------------------------------------------------------------------------

    // Code 0 with count(0) = 258 and count(1) = 249 takes the sixth window.
    // Code 31 with count(31) = 258 and count(30) = 262 does not.
    calibration_case #(.NAME("code 0"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(0), .TX_ANCHOR_COUNT(258), .TX_STEP(9),
                       .RX_SCALE(1.05), .END_NS(END_NS))
        code_0 (.clk(clk));
    calibration_case #(.NAME("code 31"),
                       .TX_SCALE(0.95),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(31), .RX_ANCHOR_COUNT(258), .RX_STEP(4),
                       .END_NS(END_NS))
        code_31 (.clk(clk));

    // count(12) + count(13) = 258 + 254 = 512 keeps 12, count(20) + count(21)
    // = 258 + 255 = 513 takes 21
    calibration_case #(.NAME("tie tx 512"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(12), .TX_ANCHOR_COUNT(258), .TX_STEP(4),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(20), .RX_ANCHOR_COUNT(258), .RX_STEP(3),
                       .END_NS(END_NS))
        tie_tx (.clk(clk));
    calibration_case #(.NAME("tie rx 512"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(20), .TX_ANCHOR_COUNT(258), .TX_STEP(3),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(12), .RX_ANCHOR_COUNT(258), .RX_STEP(4),
                       .END_NS(END_NS))
        tie_rx (.clk(clk));

    // Exactly 256 is kept: tx counts 256 at every code from a spike every 8
    // cycles, which also needs a window of exactly 2048 cycles, and rx counts
    // 256 at code 9 with 251 at code 10
    calibration_case #(.NAME("exactly 256"),
                       .TX_TABLE(1), .TX_FLAT(1),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(9), .RX_ANCHOR_COUNT(256), .RX_STEP(5),
                       .END_NS(END_NS))
        exact (.clk(clk));

    // -------------------------------------------------------------------------
    // Reference missing
    // -------------------------------------------------------------------------

    // tx never spikes. rx spikes stop after its second window, which it kept
    // at code 16.
    calibration_case #(.NAME("tx missing"),
                       .TX_TABLE(1), .TX_STOP_TRIAL(0),
                       .RX_SCALE(1.20), .END_NS(END_NS))
        missing_tx (.clk(clk));
    calibration_case #(.NAME("rx stops"),
                       .TX_SCALE(0.90),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(16), .RX_ANCHOR_COUNT(262), .RX_STEP(4),
                       .RX_STOP_TRIAL(2), .END_NS(END_NS))
        missing_rx (.clk(clk));

    // -------------------------------------------------------------------------
    // Reach of the trim
    // -------------------------------------------------------------------------

    // At code 0 with a step of 9 counts, count(0) = 251 is just inside and 250
    // beyond (2 x 6 > 9 + 2). At code 31 with a step of 4, count(31) = 259 is
    // just inside and 260 beyond (2 x 4 > 4 + 2).
    calibration_case #(.NAME("tx 0 out, rx 31 in"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(0),  .TX_ANCHOR_COUNT(250), .TX_STEP(9),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(31), .RX_ANCHOR_COUNT(259), .RX_STEP(4),
                       .END_NS(END_NS))
        reach_a (.clk(clk));
    calibration_case #(.NAME("tx 0 in, rx 31 out"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(0),  .TX_ANCHOR_COUNT(251), .TX_STEP(9),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(31), .RX_ANCHOR_COUNT(260), .RX_STEP(4),
                       .END_NS(END_NS))
        reach_b (.clk(clk));
    calibration_case #(.NAME("tx 31 out, rx 0 in"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(31), .TX_ANCHOR_COUNT(260), .TX_STEP(4),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(0),  .RX_ANCHOR_COUNT(251), .RX_STEP(9),
                       .END_NS(END_NS))
        reach_c (.clk(clk));
    calibration_case #(.NAME("tx 31 in, rx 0 out"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(31), .TX_ANCHOR_COUNT(259), .TX_STEP(4),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(0),  .RX_ANCHOR_COUNT(250), .RX_STEP(9),
                       .END_NS(END_NS))
        reach_d (.clk(clk));

    // -------------------------------------------------------------------------
    // One channel in its sixth window, the other finished
    // -------------------------------------------------------------------------

    // The finished channel has count(12) = 260 and count(13) = 254 and must
    // end at 13. The other ends at code 0 (count(0) = 258, count(1) = 249).
    calibration_case #(.NAME("sixth tx"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(0),  .TX_ANCHOR_COUNT(258), .TX_STEP(9),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(12), .RX_ANCHOR_COUNT(260), .RX_STEP(6),
                       .END_NS(END_NS))
        sixth_tx (.clk(clk));
    calibration_case #(.NAME("sixth rx"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(12), .TX_ANCHOR_COUNT(260), .TX_STEP(6),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(0),  .RX_ANCHOR_COUNT(258), .RX_STEP(9),
                       .END_NS(END_NS))
        sixth_rx (.clk(clk));

    // -------------------------------------------------------------------------
    // Recal
    // -------------------------------------------------------------------------

    // In a window, with the table moved at the request
    calibration_case #(.NAME("recal window"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(10), .TX_ANCHOR_COUNT(257), .TX_STEP(4),
                       .TX_LATE_SHIFT(8),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(22), .RX_ANCHOR_COUNT(259), .RX_STEP(3),
                       .RX_LATE_SHIFT(-6),
                       .RECAL_NS(700.3e3), .END_NS(END_NS))
        recal_window (.clk(clk));

    // In tx's sixth window, which the new table no longer needs
    calibration_case #(.NAME("recal sixth"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(0), .TX_ANCHOR_COUNT(258), .TX_STEP(9),
                       .TX_LATE_SHIFT(20),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(5), .RX_ANCHOR_COUNT(258), .RX_STEP(7),
                       .RECAL_NS(1.4502e6), .END_NS(END_NS))
        recal_sixth (.clk(clk));

    // After done on the model, with the reference 4% up: the clock stays
    // stopped until the request and the codes are found again
    calibration_case #(.NAME("recal after done"),
                       .TX_SCALE(1.00), .RX_SCALE(1.17), .I_REFERENCE_LATE(1.04e-6),
                       .RECAL_NS(1.8003e6), .END_NS(END_NS))
        recal_done (.clk(clk));

    // After done, held high for 600 us: one restart only
    calibration_case #(.NAME("recal held"),
                       .TX_TABLE(1), .TX_ANCHOR_CODE(31), .TX_ANCHOR_COUNT(260), .TX_STEP(4),
                       .TX_LATE_SHIFT(-10),
                       .RX_TABLE(1), .RX_ANCHOR_CODE(7), .RX_ANCHOR_COUNT(257), .RX_STEP(5),
                       .RX_LATE_SHIFT(5),
                       .RECAL_NS(1.6001e6), .RECAL_WIDTH_NS(600e3), .END_NS(END_NS))
        recal_held (.clk(clk));

    // -------------------------------------------------------------------------
    // Reset in mid-calibration
    // -------------------------------------------------------------------------

    // In the first guard, in a window, in the last window and in tx's sixth
    // window at code 0
    calibration_case #(.NAME("reset guard"), .TX_SCALE(1.00), .RX_SCALE(1.20),
                       .RESTART_NS(4.1e3), .END_NS(END_NS))
        restart_guard (.clk(clk));
    calibration_case #(.NAME("reset window"), .TX_SCALE(1.00), .RX_SCALE(0.85),
                       .RESTART_NS(700.3e3), .END_NS(END_NS))
        restart_window (.clk(clk));
    calibration_case #(.NAME("reset last"), .TX_SCALE(0.90), .RX_SCALE(1.00),
                       .RESTART_NS(1.3101e6), .END_NS(END_NS))
        restart_last (.clk(clk));
    calibration_case #(.NAME("reset sixth"), .TX_SCALE(1.60), .RX_SCALE(0.90),
                       .RESTART_NS(1.5e6), .END_NS(END_NS))
        restart_sixth (.clk(clk));

    // -------------------------------------------------------------------------
    // Totals
    // -------------------------------------------------------------------------

    integer failures;
    integer stopped_edges;

    initial begin
        #(END_NS + 1.0);

        failures = sweep_failures
                 + nominal.failures + leaky.failures + code_0.failures + code_31.failures
                 + tie_tx.failures + tie_rx.failures + exact.failures
                 + missing_tx.failures + missing_rx.failures
                 + reach_a.failures + reach_b.failures + reach_c.failures + reach_d.failures
                 + sixth_tx.failures + sixth_rx.failures
                 + recal_window.failures + recal_sixth.failures + recal_done.failures
                 + recal_held.failures
                 + restart_guard.failures + restart_window.failures
                 + restart_last.failures + restart_sixth.failures;
        stopped_edges = sweep_edges
                 + nominal.stopped_edges + leaky.stopped_edges + code_0.stopped_edges
                 + code_31.stopped_edges + tie_tx.stopped_edges + tie_rx.stopped_edges
                 + exact.stopped_edges + missing_tx.stopped_edges + missing_rx.stopped_edges
                 + reach_a.stopped_edges + reach_b.stopped_edges + reach_c.stopped_edges
                 + reach_d.stopped_edges + sixth_tx.stopped_edges + sixth_rx.stopped_edges
                 + recal_window.stopped_edges + recal_sixth.stopped_edges
                 + recal_done.stopped_edges + recal_held.stopped_edges
                 + restart_guard.stopped_edges + restart_window.stopped_edges
                 + restart_last.stopped_edges + restart_sixth.stopped_edges;

        $display("cases = %0d", SWEEP + 23);
        $display("failures = %0d", failures);
        $display("clock_edges_after_done = %0d", stopped_edges);
        $display("cal_time_ms = %0.4f", nominal.cal_time_ms);
        $display("cal_time_code0_ms = %0.4f", code_0.cal_time_ms);
        $display("cal_time_code31_ms = %0.4f", code_31.cal_time_ms);
        $display("recal_time_ms = %0.4f", recal_done.recal_time_ms);
        $finish;
    end

endmodule
