// =============================================================================
// reset_tb.sv   Unknown outputs of the calibration after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_NS = 125.0;
    localparam real END_NS   = 2.0e6;

    logic       clk;
    logic       rst_n;
    logic       recal;
    logic       spike_unknown;
    logic       model_spike_tx;
    logic       model_spike_rx;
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
    integer     unknown_outputs;
    integer     samples;

    logic       clock_running;

    initial clk = 1'b0;
    always #(CLOCK_NS / 2) if (clock_running) clk = ~clk;

    converter_model model_tx (
        .i_photo     (i_photo),
        .i_reference (i_reference),
        .cal         (cal),
        .trim        (trim_tx),
        .spike       (model_spike_tx)
    );

    converter_model #(.C_FIXED(700e-15)) model_rx (
        .i_photo     (i_photo),
        .i_reference (i_reference),
        .cal         (cal),
        .trim        (trim_rx),
        .spike       (model_spike_rx)
    );

    // The spikes are unknown until the converters have started
    assign spike_tx = spike_unknown ? 1'bx : model_spike_tx;
    assign spike_rx = spike_unknown ? 1'bx : model_spike_rx;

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

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Reset without a clock and with the spikes and recal unknown, reset with
    // the clock and the spikes running and recal low, then release and run
    // through done
    task automatic sample();
        samples         = samples + 1;
        unknown_outputs = unknown_outputs
                        + $countbits({cal, done, trim_tx, trim_rx, range_tx, range_rx}, 1'bx, 1'bz);
    endtask

    initial begin
        unknown_outputs = 0;
        samples         = 0;
        i_photo         = 0.3e-6;
        i_reference     = 1e-6;
        spike_unknown   = 1'b1;
        clock_running   = 1'b0;
        recal           = 1'bx;
        rst_n           = 1'bx;
        #20;
        rst_n = 1'b0;
        #480;
        sample();
        clock_running = 1'b1;
        #(20 * CLOCK_NS);
        spike_unknown = 1'b0;
        recal         = 1'b0;
        #(20 * CLOCK_NS + 17);
        rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    always @(negedge clk) if (rst_n === 1'b0 || rst_n === 1'b1) sample();

    initial begin
        #(END_NS);
        $display("samples = %0d", samples);
        if (done !== 1'b1) begin
            $display("FAIL done did not rise after reset");
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
