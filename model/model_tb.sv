// =============================================================================
// model_tb.sv   Calibration of the characterised model with the logic
// =============================================================================

`timescale 1ns / 1ps

module model_tb;

    // The model bench passes the figures of its block simulations to both
    // copies of the model by defparam, in a file it writes for each run.

    // -1 runs the calibration, a code from 0 to 31 skips it
    parameter int  FORCE_CODE      = -1;

    // photocurrent read after calibration, or at the forced code
    parameter real I_PHOTO         = 1e-6;

    localparam real CLOCK_NS    = 125.0;
    localparam real RELEASE_NS  = 1000.0;
    localparam real LIMIT_NS    = 3.0e6;
    localparam real SETTLE_NS   = 20e3;
    localparam int  PERIODS     = I_PHOTO < 0.2e-6 ? 16 : 64;
    localparam real I_REFERENCE = 1e-6;
    localparam real I_MID       = 1e-6;

    // -------------------------------------------------------------------------
    // Clock, logic and two copies of the model
    // -------------------------------------------------------------------------

    logic       clk;
    logic       rst_n;
    logic       spike;
    logic       spike_mid;
    logic       cal;
    logic       done;
    logic       model_cal;
    logic [4:0] trim;
    logic [4:0] trim_rx;
    logic       range_tx;
    logic       range_rx;
    logic [4:0] model_trim;
    real        i_photo;
    real        i_reference;

    initial clk = 1'b0;
    always #(CLOCK_NS / 2) clk = ~clk;

    // The model bench is single-channel: both channels of the logic see the
    // one converter, and tx's code trims it
    calibration logic_under_test (
        .clk      (clk),
        .rst_n    (rst_n),
        .recal    (1'b0),
        .spike_tx (spike),
        .spike_rx (spike),
        .cal      (cal),
        .trim_tx  (trim),
        .trim_rx  (trim_rx),
        .range_tx (range_tx),
        .range_rx (range_rx),
        .done     (done)
    );

    assign model_cal  = FORCE_CODE < 0 ? cal : 1'b0;
    assign model_trim = FORCE_CODE < 0 ? trim : FORCE_CODE[4:0];

    converter_model model (
        .i_photo     (i_photo),
        .i_reference (i_reference),
        .cal         (model_cal),
        .trim        (model_trim),
        .spike       (spike)
    );

    // Mid-code copy on the photodiode path, for the comparison with the
    // transistors at code 16
    converter_model mid_code (
        .i_photo     (I_MID),
        .i_reference (0.0),
        .cal         (1'b0),
        .trim        (5'd16),
        .spike       (spike_mid)
    );

    // -------------------------------------------------------------------------
    // Rate over whole periods
    // -------------------------------------------------------------------------

    realtime first;
    realtime first_mid;
    real     rate_mhz;
    real     rate_mid_mhz;

    task automatic measure_rates();
        fork
            begin
                @(posedge spike) first = $realtime;
                repeat (PERIODS) @(posedge spike);
                rate_mhz = PERIODS / (($realtime - first) * 1e-9) / 1e6;
            end
            begin
                @(posedge spike_mid) first_mid = $realtime;
                repeat (PERIODS) @(posedge spike_mid);
                rate_mid_mhz = PERIODS / (($realtime - first_mid) * 1e-9) / 1e6;
            end
        join
    endtask

    // -------------------------------------------------------------------------
    // Calibration, then the photodiode at 1 uA
    // -------------------------------------------------------------------------

    realtime release_time;

    initial begin
        i_reference = I_REFERENCE;
        i_photo     = FORCE_CODE < 0 ? 0.0 : I_PHOTO;
        rst_n       = 1'b0;

        #(RELEASE_NS);
        rst_n        = 1'b1;
        release_time = $realtime;

        if (FORCE_CODE < 0) begin
            fork : wait_done
                @(posedge done) disable wait_done;
                begin
                    #(LIMIT_NS);
                    $display("FAIL calibration not done %0.1f ms after release", LIMIT_NS * 1e-6);
                    $finish;
                end
            join
            if (trim_rx !== trim)
                $display("FAIL the two channels of the logic ended at codes %0d and %0d", trim, trim_rx);
            $display("code = %0d", trim);
            $display("cal_time_ms = %0.4f", ($realtime - release_time) * 1e-6);
            i_photo = I_PHOTO;
        end

        #(SETTLE_NS);
        measure_rates();

        // gain against 1.00 MHz/uA
        $display("rate_mhz = %0.6f", rate_mhz);
        $display("gain_error_pct = %0.4f", 100.0 * (rate_mhz / (I_PHOTO * 1e6) - 1.0));
        $display("rate_code16_mhz = %0.6f", rate_mid_mhz);
        $display("equation_rate_mhz = %0.6f", model.rate(model_trim, I_PHOTO, 1'b0) / 1e6);
        $finish;
    end

endmodule
