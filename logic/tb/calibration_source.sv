// =============================================================================
// calibration_source.sv   Spikes of one channel, from the model or a table
// =============================================================================

`timescale 1ns / 1ps

module calibration_source #(
    // real-number model of the converter, capacitance scaled by SCALE
    parameter bit  TABLE        = 1'b0,
    parameter bit  SHAPED       = 1'b0,
    parameter real SCALE        = 1.0,
    parameter real I_LEAK       = 0.0,
    parameter real T_TRIP_LOW   = 10e-9,
    parameter real GAIN_REF     = 1.0,

    // table: count(code) = ANCHOR_COUNT + STEP * (ANCHOR_CODE - code), or
    // with SHAPED the model's ideal count rounded to a whole spike,
    // LATE_SHIFT added once a recal has been asked for, no spike at all from
    // trial STOP_TRIAL of the first calibration on (-1: never). FLAT sends one
    // spike every 8 cycles, so that every window counts exactly 256.
    parameter int  ANCHOR_CODE  = 16,
    parameter int  ANCHOR_COUNT = 256,
    parameter int  STEP         = 4,
    parameter int  LATE_SHIFT   = 0,
    parameter int  STOP_TRIAL   = -1,
    parameter bit  FLAT         = 1'b0
) (
    input  logic       cal,
    input  logic [4:0] trim,
    input  integer     starts,
    input  real        origin_ns,
    input  logic       late,
    input  real        i_reference,
    output logic       spike
);

    localparam real CLOCK_NS    = 125.0;
    localparam int  GUARD       = 64;
    localparam int  WINDOW      = 2048;
    localparam int  TRIAL       = GUARD + WINDOW;
    localparam int  MARGIN      = 16;
    localparam real WINDOW_S    = WINDOW * CLOCK_NS * 1e-9;
    localparam real I_PHOTO     = 0.3e-6;
    localparam real PULSE_NS    = 20.0;
    localparam real IDLE_NS     = 1000.0;
    localparam real C_FIXED     = 766e-15;
    localparam real C_UNIT      = 24e-15;

    // -------------------------------------------------------------------------
    // Converter model
    // -------------------------------------------------------------------------

    // A plain binary array: the drawn array's bit coupling is the model
    // bench's concern, not the logic's. A table channel keeps the model idle.
    logic model_spike;
    logic table_spike;
    real  model_photo;
    real  model_reference;

    assign model_photo     = TABLE ? 0.0 : I_PHOTO;
    assign model_reference = TABLE ? 0.0 : i_reference;
    assign spike           = TABLE ? table_spike : model_spike;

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
        .LEAK_PER_BIT0 (0.0), .LEAK_PER_BIT1 (0.0), .LEAK_PER_BIT2 (0.0),
        .LEAK_PER_BIT3 (0.0), .LEAK_PER_BIT4 (0.0),
        .GAIN_REF_LOW  (GAIN_REF), .GAIN_REF_MID (GAIN_REF), .GAIN_REF_HIGH (GAIN_REF)
    ) model (
        .i_photo     (model_photo),
        .i_reference (model_reference),
        .cal         (cal),
        .trim        (trim),
        .spike       (model_spike)
    );

    // -------------------------------------------------------------------------
    // Window counts
    // -------------------------------------------------------------------------

    function automatic int table_count(input int trial, input int code);
        int count;
        if (FLAT) return WINDOW / 8;
        if (STOP_TRIAL >= 0 && !late && trial >= STOP_TRIAL) return 0;
        if (SHAPED) count = $rtoi(ideal_count(code) + 0.5);
        else        count = ANCHOR_COUNT + STEP * (ANCHOR_CODE - code);
        count = count + (late ? LATE_SHIFT : 0);
        return count < 0 ? 0 : count;
    endfunction

    // Count the model would give over a whole window, from its own equation
    function automatic real ideal_count(input int code);
        return model.rate(code[4:0], i_reference, 1'b1) * WINDOW_S;
    endfunction

    // Window count at a code in the current calibration, for a nearest-code
    // check that does not follow the search
    function automatic real count_at(input int code);
        return TABLE ? table_count(0, code) : ideal_count(code);
    endfunction

    // The counts a window at this code can give. A periodic spike train gives
    // the floor or the ceiling of its ideal count, whatever its phase.
    task automatic bounds(input int trial, input int code, output int low, output int high);
        real ideal;
        if (TABLE) begin
            low  = table_count(trial, code);
            high = low;
        end else begin
            ideal = ideal_count(code);
            low   = $rtoi(ideal);
            high  = ideal > low ? low + 1 : low;
        end
    endtask

    // -------------------------------------------------------------------------
    // Table spikes
    // -------------------------------------------------------------------------

    // Spikes fall half a cycle after a clock edge and at least MARGIN cycles
    // inside the window, so the synchroniser's latency cannot move one across
    // a window edge.
    task automatic pulse();
        table_spike = 1'b1;
        #(PULSE_NS);
        table_spike = 1'b0;
    endtask

    task automatic emit();
        realtime start;
        int      count;
        int      spacing;
        int      stop;

        start = origin_ns;
        stop  = late ? -1 : STOP_TRIAL;

        if (FLAT) begin
            #(start + 0.5 * CLOCK_NS - $realtime);
            forever begin
                pulse();
                #(8 * CLOCK_NS - PULSE_NS);
            end
        end

        for (int trial = 0; trial < 6; trial++) begin
            #(start + (trial * TRIAL + GUARD + MARGIN + 0.5) * CLOCK_NS - $realtime);
            if (stop >= 0 && trial >= stop) forever #(IDLE_NS);
            if (cal !== 1'b1) break;
            count = table_count(trial, trim);
            if (count > 0) begin
                spacing = (WINDOW - 2 * MARGIN) / count;
                repeat (count) begin
                    pulse();
                    #(spacing * CLOCK_NS - PULSE_NS);
                end
            end
        end

        // photodiode spikes once done, which the stopped clock must ignore
        wait (cal !== 1'b1);
        forever begin
            #(IDLE_NS - PULSE_NS);
            pulse();
        end
    endtask

    initial begin
        table_spike = 1'b0;
        if (TABLE) begin
            @(starts);
            forever begin
                fork : run
                    emit();
                    begin
                        @(starts);
                        disable run;
                    end
                join
            end
        end
    end

    // -------------------------------------------------------------------------
    // Model period against its equation
    // -------------------------------------------------------------------------

    // Measured on the photodiode path 20 us after cal first falls without a
    // reset, clear of the ramp that the change of cal bent. The window counts are only known
    // if the model's spikes follow its equation.
    integer  failures = 0;
    realtime first_spike;
    real     period_error;

    initial if (!TABLE) begin
        @(posedge cal);
        do begin
            @(negedge cal);
            #(20e3);
        end while (cal !== 1'b0);
        @(posedge model_spike) first_spike = $realtime;
        @(posedge model_spike);
        period_error = ($realtime - first_spike) * 1e-9 * model.rate(trim, I_PHOTO, 1'b0) - 1.0;
        if (cal !== 1'b0 || period_error > 1e-5 || period_error < -1e-5) begin
            failures = failures + 1;
            $display("FAIL model period off its equation by %0.2e in %m", period_error);
        end
    end

endmodule
