// =============================================================================
// monitor_tb.sv   Two model channels calibrated by the shared logic
// =============================================================================

`timescale 1ns / 1ps

module monitor_tb;

    // The monitor calibration bench passes each channel the figures of its
    // own block simulations by defparam, in a file it writes for each run.

    localparam real CLOCK_NS    = 125.0;
    localparam real RELEASE_NS  = 1000.0;
    localparam real LIMIT_NS    = 3.0e6;
    localparam real SETTLE_NS   = 20e3;
    localparam int  PERIODS     = 64;
    localparam real I_REFERENCE = 1e-6;
    localparam real I_PHOTO     = 1e-6;

    // -------------------------------------------------------------------------
    // Clock, logic and one model per channel
    // -------------------------------------------------------------------------

    logic       clk;
    logic       rst_n;
    logic       recal;
    logic       spike_tx;
    logic       spike_rx;
    logic       cal;
    logic       done;
    logic [4:0] trim_tx;
    logic [4:0] trim_rx;
    logic       range_tx;
    logic       range_rx;
    real        i_photo;
    real        i_reference;

    initial clk = 1'b0;
    always #(CLOCK_NS / 2) clk = ~clk;

    calibration logic_under_test (
        .clk      (clk),
        .rst_n    (rst_n),
        .recal    (recal),
        .spike_tx (spike_tx),
        .spike_rx (spike_rx),
        .cal      (cal),
        .trim_tx  (trim_tx),
        .trim_rx  (trim_rx),
        .range_tx (range_tx),
        .range_rx (range_rx),
        .done     (done)
    );

    converter_model tx (
        .i_photo     (i_photo),
        .i_reference (i_reference),
        .cal         (cal),
        .trim        (trim_tx),
        .spike       (spike_tx)
    );

    converter_model rx (
        .i_photo     (i_photo),
        .i_reference (i_reference),
        .cal         (cal),
        .trim        (trim_rx),
        .spike       (spike_rx)
    );

    // -------------------------------------------------------------------------
    // Rate of each channel over whole periods
    // -------------------------------------------------------------------------

    realtime first_tx;
    realtime first_rx;
    real     rate_tx_mhz;
    real     rate_rx_mhz;

    task automatic measure_rates();
        fork
            begin
                @(posedge spike_tx) first_tx = $realtime;
                repeat (PERIODS) @(posedge spike_tx);
                rate_tx_mhz = PERIODS / (($realtime - first_tx) * 1e-9) / 1e6;
            end
            begin
                @(posedge spike_rx) first_rx = $realtime;
                repeat (PERIODS) @(posedge spike_rx);
                rate_rx_mhz = PERIODS / (($realtime - first_rx) * 1e-9) / 1e6;
            end
        join
    endtask

    // -------------------------------------------------------------------------
    // Calibration of both channels, then both photodiodes at 1 uA
    // -------------------------------------------------------------------------

    realtime release_time;

    initial begin
        i_reference = I_REFERENCE;
        i_photo     = 0.0;
        recal       = 1'b0;
        rst_n       = 1'b0;

        #(RELEASE_NS);
        rst_n        = 1'b1;
        release_time = $realtime;

        fork : wait_done
            @(posedge done) disable wait_done;
            begin
                #(LIMIT_NS);
                $display("FAIL calibration not done %0.1f ms after release", LIMIT_NS * 1e-6);
                $finish;
            end
        join
        $display("cal_time_ms = %0.4f", ($realtime - release_time) * 1e-6);
        $display("code_tx = %0d", trim_tx);
        $display("code_rx = %0d", trim_rx);
        $display("range_flags = %0d", range_tx + range_rx);
        i_photo = I_PHOTO;

        #(SETTLE_NS);
        measure_rates();

        // gain of each channel against 1.00 MHz/uA
        $display("rate_tx_mhz = %0.6f", rate_tx_mhz);
        $display("rate_rx_mhz = %0.6f", rate_rx_mhz);
        $display("gain_error_tx_pct = %0.4f", 100.0 * (rate_tx_mhz / (I_PHOTO * 1e6) - 1.0));
        $display("gain_error_rx_pct = %0.4f", 100.0 * (rate_rx_mhz / (I_PHOTO * 1e6) - 1.0));
        $finish;
    end

endmodule
