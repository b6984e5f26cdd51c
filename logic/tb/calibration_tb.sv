// =============================================================================
// calibration_tb.sv   Gain sweep and restarts of the calibration
// =============================================================================

`timescale 1ns / 1ps

module calibration_tb;

    localparam real CLOCK_NS  = 125.0;
    localparam real END_NS    = 3.6e6;
    localparam int  SWEEP     = 56;
    localparam real SCALE_LOW = 0.60;
    localparam real STEP      = 0.02;

    logic   clk;
    integer failures;
    integer sweep_failures = 0;

    initial clk = 1'b0;
    always #(CLOCK_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Capacitance sweep
    // -------------------------------------------------------------------------

    // Scale 0.80 to 1.25 covers the corners' untrimmed rate. Below about 0.73
    // and above about 1.44 the trim runs out of reach.
    for (genvar index = 0; index < SWEEP; index++) begin : sweep
        calibration_case #(.SCALE(SCALE_LOW + STEP * index), .END_NS(END_NS)) run (.clk(clk));

        initial begin
            #(END_NS + 0.5);
            sweep_failures = sweep_failures + run.failures;
        end
    end

    // -------------------------------------------------------------------------
    // Nominal gain and the two ends of the trim
    // -------------------------------------------------------------------------

    calibration_case #(.SCALE(1.00), .END_NS(END_NS)) nominal  (.clk(clk));
    calibration_case #(.SCALE(1.60), .END_NS(END_NS)) lowest   (.clk(clk));
    calibration_case #(.SCALE(0.70), .END_NS(END_NS)) highest  (.clk(clk));

    // Leakage, trip delay against current and a reference path gain
    calibration_case #(.SCALE(1.00), .I_LEAK(5e-9), .T_TRIP_LOW(60e-9), .GAIN_REF(1.03),
                       .END_NS(END_NS)) leaky (.clk(clk));

    // -------------------------------------------------------------------------
    // Reset in mid-calibration
    // -------------------------------------------------------------------------

    // Restarts in the first guard, in a window, in the last window and in
    // the sixth window at code 0
    calibration_case #(.SCALE(1.00), .RESTART_NS(4.1e3),    .END_NS(END_NS)) restart_guard  (.clk(clk));
    calibration_case #(.SCALE(1.00), .RESTART_NS(700.3e3),  .END_NS(END_NS)) restart_window (.clk(clk));
    calibration_case #(.SCALE(1.00), .RESTART_NS(1.3101e6), .END_NS(END_NS)) restart_last   (.clk(clk));
    calibration_case #(.SCALE(1.60), .RESTART_NS(1.5e6),    .END_NS(END_NS)) restart_extra  (.clk(clk));

    // -------------------------------------------------------------------------
    // Totals
    // -------------------------------------------------------------------------

    initial begin
        #(END_NS + 1.0);

        failures = sweep_failures + nominal.failures + lowest.failures + highest.failures
                 + leaky.failures
                 + restart_guard.failures + restart_window.failures
                 + restart_last.failures + restart_extra.failures;
        $display("failures = %0d", failures);
        $display("cal_time_ms = %0.4f", nominal.cal_time_ms);
        $display("cal_time_code0_ms = %0.4f", lowest.cal_time_ms);
        $display("cal_time_code31_ms = %0.4f", highest.cal_time_ms);
        $finish;
    end

endmodule
