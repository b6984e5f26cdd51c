// =============================================================================
// calibration_case.sv   One calibration run with its checks
// =============================================================================

`timescale 1ns / 1ps

module calibration_case #(
    parameter real SCALE      = 1.0,
    parameter real RELEASE_NS = 1037.0,
    parameter real RESTART_NS = 0.0,
    parameter real END_NS     = 3.6e6,
    parameter real I_LEAK     = 0.0,
    parameter real T_TRIP_LOW = 10e-9,
    parameter real GAIN_REF   = 1.0
) (
    input logic clk
);

    localparam real CLOCK_NS    = 125.0;
    localparam real TRIAL_NS    = 2112 * CLOCK_NS;
    localparam real LIMIT_NS    = 2.0e6;
    localparam real WINDOW_S    = 2048 * CLOCK_NS * 1e-9;
    localparam real TARGET      = 256.0;
    localparam real I_REFERENCE = 1e-6;
    localparam real I_PHOTO     = 0.3e-6;
    localparam real RESET_NS    = 500.0;
    localparam real C_FIXED     = 766e-15;
    localparam real C_UNIT      = 24e-15;

    // Each window count can be one off its ideal value, so the chosen code
    // may trail the nearest one by up to two counts.
    localparam real COUNT_SLACK = 2.0;

    // -------------------------------------------------------------------------
    // Converter model and calibration logic
    // -------------------------------------------------------------------------

    logic       rst_n;
    logic       spike;
    logic       cal;
    logic       done;
    logic [4:0] trim;
    real        i_photo;
    real        i_reference;

    // A plain binary array: the drawn array's bit coupling is the model
    // bench's concern, not the logic's.
    converter_model #(
        .C_FIXED       (C_FIXED * SCALE),
        .C_BIT4        (16 * C_UNIT * SCALE),
        .C_BIT3        (8  * C_UNIT * SCALE),
        .C_BIT2        (4  * C_UNIT * SCALE),
        .C_BIT1        (2  * C_UNIT * SCALE),
        .C_BIT0        (C_UNIT * SCALE),
        .C_COUPLE_01   (0.0), .C_COUPLE_02 (0.0), .C_COUPLE_03 (0.0), .C_COUPLE_04 (0.0),
        .C_COUPLE_12   (0.0), .C_COUPLE_13 (0.0), .C_COUPLE_14 (0.0), .C_COUPLE_23 (0.0),
        .C_COUPLE_24   (0.0), .C_COUPLE_34 (0.0),
        .T_TRIP_LOW    (T_TRIP_LOW),
        .T_TRIP_MID    (10e-9),
        .T_TRIP_HIGH   (10e-9),
        .LEAK0 (I_LEAK), .LEAK1 (I_LEAK), .LEAK2 (I_LEAK), .LEAK3 (I_LEAK), .LEAK4 (I_LEAK),
        .GAIN_REF_LOW  (GAIN_REF), .GAIN_REF_MID (GAIN_REF), .GAIN_REF_HIGH (GAIN_REF)
    ) model (
        .i_photo     (i_photo),
        .i_reference (i_reference),
        .cal         (cal),
        .trim        (trim),
        .spike       (spike)
    );

    calibration logic_under_test (
        .clk   (clk),
        .rst_n (rst_n),
        .spike (spike),
        .cal   (cal),
        .trim  (trim),
        .done  (done)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    realtime release_time;
    realtime cal_rise_time;
    realtime done_time;
    integer  failures;
    integer  done_rises;

    initial begin
        failures      = 0;
        done_rises    = 0;
        release_time  = -1.0;
        cal_rise_time = -1.0;
        done_time     = -1.0;
        i_photo       = I_PHOTO;
        i_reference   = I_REFERENCE;
        rst_n         = 1'b0;

        #(RELEASE_NS);
        rst_n        = 1'b1;
        release_time = $realtime;

        if (RESTART_NS > 0.0) begin
            #(RESTART_NS - RELEASE_NS);
            rst_n = 1'b0;
            #(RESET_NS);
            rst_n        = 1'b1;
            release_time = $realtime;
        end
    end

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL scale %0.3f restart %0.0f ns at %0.0f ns: %s",
                 SCALE, RESTART_NS, $realtime, what);
    endtask

    // -------------------------------------------------------------------------
    // Outputs in reset
    // -------------------------------------------------------------------------

    // Checked 1 ns after the edge, so a reset that meets the edge has
    // already cleared the outputs.
    always @(negedge clk) begin
        #1;
        if (rst_n !== 1'b1 && (cal !== 1'b0 || done !== 1'b0 || trim !== 5'd16))
            fail("outputs not at their reset values in reset");
    end

    // -------------------------------------------------------------------------
    // Start, window boundaries and end
    // -------------------------------------------------------------------------

    // Changes are judged only while rst_n is high, because reset clears
    // the outputs asynchronously.
    always @(posedge cal) if (rst_n === 1'b1) begin
        cal_rise_time = $realtime;
        if ($realtime - release_time > 3 * CLOCK_NS)
            fail("cal rose more than three cycles after release");
        if (trim !== 5'd16)
            fail("first trial is not code 16");
    end

    always @(trim or negedge cal) if (rst_n === 1'b1) begin
        real trials;
        trials = ($realtime - cal_rise_time) / TRIAL_NS;
        if (cal_rise_time < 0.0 || trials - $rtoi(trials + 0.5) > 1e-9
                                || $rtoi(trials + 0.5) - trials > 1e-9)
            fail("trim or cal changed off a window boundary");
        if (done_time >= 0.0 && $realtime > done_time)
            fail("trim or cal changed after done");
    end

    always @(negedge rst_n) cal_rise_time = -1.0;

    always @(posedge done) if (rst_n === 1'b1) begin
        done_time  = $realtime;
        done_rises = done_rises + 1;
    end

    always @(negedge clk)
        if (rst_n === 1'b1 && cal_rise_time >= 0.0 && cal !== !done)
            fail("cal is not the inverse of done");

    // -------------------------------------------------------------------------
    // Model period against its equation
    // -------------------------------------------------------------------------

    // Measured on the photodiode path after done, well clear of the ramp
    // that the change of cal bent
    realtime first_spike;
    real     period_error;

    initial begin
        @(posedge done);
        #(20e3);
        @(posedge spike) first_spike = $realtime;
        @(posedge spike);
        period_error = ($realtime - first_spike) * 1e-9 * model.rate(trim, I_PHOTO, 1'b0) - 1.0;
        if (period_error > 1e-5 || period_error < -1e-5)
            fail($sformatf("model period off its equation by %0.2e", period_error));
    end

    // -------------------------------------------------------------------------
    // Ideal code from the model's own equation
    // -------------------------------------------------------------------------

    function automatic real ideal_count(input integer code);
        return model.rate(code[4:0], I_REFERENCE, 1'b1) * WINDOW_S;
    endfunction

    function automatic real count_error(input integer code);
        real error;
        error = ideal_count(code) - TARGET;
        return error < 0.0 ? -error : error;
    endfunction

    // -------------------------------------------------------------------------
    // Verdict
    // -------------------------------------------------------------------------

    integer best_code;
    integer windows;
    real    cal_time_ms;

    initial begin
        #(END_NS);

        best_code = 0;
        for (int code = 1; code < 32; code++)
            if (count_error(code) < count_error(best_code)) best_code = code;
        if (ideal_count(31) >= ideal_count(0))
            fail("code up does not lower the rate");

        if (done !== 1'b1 || done_rises == 0) begin
            fail("done never rose");
            cal_time_ms = -1.0;
        end else begin
            cal_time_ms = (done_time - release_time) * 1e-6;
            windows     = $rtoi((done_time - cal_rise_time) / TRIAL_NS + 0.5);

            if (done_time - release_time > LIMIT_NS)
                fail("done later than 2 ms after release");
            if (windows != 5 && !(windows == 6 && trim <= 5'd1))
                fail($sformatf("%0d windows for code %0d", windows, trim));
            if (count_error(trim) > count_error(best_code) + COUNT_SLACK)
                fail($sformatf("code %0d (%0.1f counts) against nearest %0d (%0.1f counts)",
                               trim, ideal_count(trim), best_code, ideal_count(best_code)));
        end

        $display("case scale %0.3f restart %6.0f ns: code %2d nearest %2d, counts %6.1f, windows %0d, %0.3f ms, failures %0d",
                 SCALE, RESTART_NS, trim, best_code, ideal_count(trim), windows, cal_time_ms, failures);
    end

endmodule
