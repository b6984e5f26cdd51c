// =============================================================================
// reset_tb.sv   Unknown outputs of the calibration after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_NS = 125.0;
    localparam real END_NS   = 2.0e6;

    logic       clk;
    logic       rst_n;
    logic       spike_unknown;
    logic       model_spike;
    logic       spike;
    logic       cal;
    logic       done;
    logic [4:0] trim;
    real        i_photo;
    real        i_reference;
    integer     unknown_outputs;
    integer     samples;

    logic       clock_running;

    initial clk = 1'b0;
    always #(CLOCK_NS / 2) if (clock_running) clk = ~clk;

    converter_model model (
        .i_photo     (i_photo),
        .i_reference (i_reference),
        .cal         (cal),
        .trim        (trim),
        .spike       (model_spike)
    );

    // The spike is unknown until the converter has started
    assign spike = spike_unknown ? 1'bx : model_spike;

    calibration logic_under_test (
        .clk   (clk),
        .rst_n (rst_n),
        .spike (spike),
        .cal   (cal),
        .trim  (trim),
        .done  (done)
    );

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Reset without a clock and with the spike unknown, reset with the clock
    // and the spike running, then release and run through done
    initial begin
        unknown_outputs = 0;
        samples         = 0;
        i_photo         = 0.3e-6;
        i_reference     = 1e-6;
        spike_unknown   = 1'b1;
        clock_running   = 1'b0;
        rst_n           = 1'bx;
        #20;
        rst_n = 1'b0;
        #480;
        samples         = samples + 1;
        unknown_outputs = unknown_outputs + $countbits({cal, done, trim}, 1'bx, 1'bz);
        clock_running   = 1'b1;
        #(20 * CLOCK_NS);
        spike_unknown = 1'b0;
        #(20 * CLOCK_NS + 17);
        rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    always @(negedge clk) if (rst_n === 1'b0 || rst_n === 1'b1) begin
        samples         = samples + 1;
        unknown_outputs = unknown_outputs + $countbits({cal, done, trim}, 1'bx, 1'bz);
    end

    initial begin
        #(END_NS);
        if (done !== 1'b1) begin
            $display("FAIL done did not rise after reset");
            $display("samples = %0d", samples);
            $fatal(1);
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
