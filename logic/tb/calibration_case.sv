// =============================================================================
// calibration_case.sv   One two-channel calibration run with its checks
// =============================================================================

`timescale 1ns / 1ps

module calibration_case #(
    parameter string NAME           = "case",

    // tx channel (see calibration_source)
    parameter bit    TX_TABLE        = 1'b0,
    parameter bit    TX_SHAPED       = 1'b0,
    parameter real   TX_SCALE        = 1.0,
    parameter real   TX_I_LEAK       = 0.0,
    parameter real   TX_T_TRIP_LOW   = 10e-9,
    parameter real   TX_GAIN_REF     = 1.0,
    parameter int    TX_ANCHOR_CODE  = 16,
    parameter int    TX_ANCHOR_COUNT = 256,
    parameter int    TX_STEP         = 4,
    parameter int    TX_LATE_SHIFT   = 0,
    parameter int    TX_STOP_TRIAL   = -1,
    parameter bit    TX_FLAT         = 1'b0,

    // rx channel
    parameter bit    RX_TABLE        = 1'b0,
    parameter bit    RX_SHAPED       = 1'b0,
    parameter real   RX_SCALE        = 1.0,
    parameter int    RX_ANCHOR_CODE  = 16,
    parameter int    RX_ANCHOR_COUNT = 256,
    parameter int    RX_STEP         = 4,
    parameter int    RX_LATE_SHIFT   = 0,
    parameter int    RX_STOP_TRIAL   = -1,
    parameter bit    RX_FLAT         = 1'b0,

    // reference of the model channels once a recal has been asked for
    parameter real   I_REFERENCE_LATE = 1e-6,

    // reset release, a reset pulse (0: none) and recal (0: none)
    parameter real   RELEASE_NS      = 1037.0,
    parameter real   RESTART_NS      = 0.0,
    parameter real   RECAL_NS        = 0.0,
    parameter real   RECAL_WIDTH_NS  = 250.0,
    parameter real   END_NS          = 3.8e6
) (
    input logic clk
);

    localparam real CLOCK_NS    = 125.0;
    localparam real FIRST_EDGE  = 62.5;
    localparam real TRIAL_NS    = 2112 * CLOCK_NS;
    localparam real LIMIT_NS    = 2.0e6;
    localparam real RESET_NS    = 500.0;
    localparam real I_REFERENCE = 1e-6;
    localparam int  TARGET      = 256;
    localparam int  MISSING     = 16;

    // -------------------------------------------------------------------------
    // Sources and logic
    // -------------------------------------------------------------------------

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
    integer     starts;
    real        origin;
    logic       late;
    real        i_reference;

    calibration_source #(
        .TABLE (TX_TABLE), .SHAPED (TX_SHAPED), .SCALE (TX_SCALE), .I_LEAK (TX_I_LEAK),
        .T_TRIP_LOW (TX_T_TRIP_LOW), .GAIN_REF (TX_GAIN_REF),
        .ANCHOR_CODE (TX_ANCHOR_CODE), .ANCHOR_COUNT (TX_ANCHOR_COUNT), .STEP (TX_STEP),
        .LATE_SHIFT (TX_LATE_SHIFT), .STOP_TRIAL (TX_STOP_TRIAL), .FLAT (TX_FLAT)
    ) tx (
        .cal (cal), .trim (trim_tx), .starts (starts), .origin_ns (origin), .late (late),
        .i_reference (i_reference), .spike (spike_tx)
    );

    calibration_source #(
        .TABLE (RX_TABLE), .SHAPED (RX_SHAPED), .SCALE (RX_SCALE),
        .ANCHOR_CODE (RX_ANCHOR_CODE), .ANCHOR_COUNT (RX_ANCHOR_COUNT), .STEP (RX_STEP),
        .LATE_SHIFT (RX_LATE_SHIFT), .STOP_TRIAL (RX_STOP_TRIAL), .FLAT (RX_FLAT)
    ) rx (
        .cal (cal), .trim (trim_rx), .starts (starts), .origin_ns (origin), .late (late),
        .i_reference (i_reference), .spike (spike_rx)
    );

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
    // Stimulus
    // -------------------------------------------------------------------------

    realtime release_time;
    realtime request_time;
    realtime restart_time;
    integer  failures;

    // Second rising clock edge after t: the first samples recal, the second
    // restarts the calibration
    function automatic realtime second_edge_after(input realtime t);
        int edges;
        edges = $rtoi((t - FIRST_EDGE) / CLOCK_NS) + 1;
        return FIRST_EDGE + (edges + 1) * CLOCK_NS;
    endfunction

    initial begin
        failures     = 0;
        starts       = 0;
        origin       = -1.0;
        late         = 1'b0;
        i_reference  = I_REFERENCE;
        release_time = -1.0;
        request_time = -1.0;
        restart_time = -1.0;
        rst_n        = 1'b0;
        recal        = 1'b0;

        #(RELEASE_NS);
        rst_n        = 1'b1;
        release_time = $realtime;
        request_time = $realtime;

        if (RESTART_NS > 0.0) begin
            #(RESTART_NS - $realtime);
            rst_n = 1'b0;
            #(RESET_NS);
            rst_n        = 1'b1;
            release_time = $realtime;
            request_time = $realtime;
        end

        if (RECAL_NS > 0.0) begin
            #(RECAL_NS - $realtime);
            recal        = 1'b1;
            request_time = $realtime;
            restart_time = second_edge_after($realtime);
            late         = 1'b1;
            i_reference  = I_REFERENCE_LATE;
            origin       = restart_time;
            starts       = starts + 1;
            #(RECAL_WIDTH_NS);
            recal = 1'b0;
        end
    end

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %s (%m) at %0.0f ns: %s", NAME, $realtime, what);
    endtask

    // -------------------------------------------------------------------------
    // Outputs in reset
    // -------------------------------------------------------------------------

    // Checked 1 ns after the falling edge, so a reset that meets the edge
    // has already cleared the outputs
    always @(negedge clk) begin
        #1;
        if (rst_n !== 1'b1 && (cal !== 1'b0 || done !== 1'b0 || trim_tx !== 5'd16
                               || trim_rx !== 5'd16 || range_tx !== 1'b0 || range_rx !== 1'b0))
            fail("outputs not at their reset values in reset");
    end

    // -------------------------------------------------------------------------
    // Start and restart
    // -------------------------------------------------------------------------

    realtime done_time;
    logic    cal_last = 1'b0;

    initial done_time = -1.0;

    always @(negedge rst_n) begin
        origin    = -1.0;
        done_time = -1.0;
        cal_last  = 1'b0;
    end

    // A cal rise away from the expected recal restart starts a calibration
    // after reset release
    task automatic start_check();
        if ($realtime - release_time > 3 * CLOCK_NS)
            fail("cal rose more than three cycles after release");
        origin = $realtime;
        starts = starts + 1;
    endtask

    // First trial at code 16, whatever the start
    always @(posedge cal) if (rst_n === 1'b1) begin
        #1;
        if (trim_tx !== 5'd16 || trim_rx !== 5'd16 || done !== 1'b0 || range_tx !== 1'b0
                              || range_rx !== 1'b0)
            fail("start is not at code 16 with done and the range flags low");
    end

    // The recal restart two edges after recal rises, with or without a
    // calibration under way
    initial if (RECAL_NS > 0.0) begin
        #(RECAL_NS + 1.0);
        #(restart_time - $realtime + 1.0);
        done_time = -1.0;
        if (cal !== 1'b1 || done !== 1'b0 || trim_tx !== 5'd16 || trim_rx !== 5'd16
                         || range_tx !== 1'b0 || range_rx !== 1'b0)
            fail("recal did not restart at code 16 on the second clock edge");
    end

    // -------------------------------------------------------------------------
    // Window boundaries, and nothing after done
    // -------------------------------------------------------------------------

    // Changes are judged only while rst_n is high, because reset clears the
    // outputs asynchronously
    always @(trim_tx or trim_rx or cal or done or range_tx or range_rx) if (rst_n === 1'b1) begin
        real trials;
        if (cal === 1'b1 && cal_last !== 1'b1 && $realtime != restart_time)
            start_check();
        cal_last = cal;
        if ($realtime != restart_time) begin
            trials = ($realtime - origin) / TRIAL_NS;
            if (origin < 0.0 || trials - $rtoi(trials + 0.5) > 1e-9
                             || $rtoi(trials + 0.5) - trials > 1e-9)
                fail("an output changed off a window boundary");
            if (done_time >= 0.0 && $realtime > done_time)
                fail("an output changed after done");
        end
    end

    always @(negedge clk) if (rst_n === 1'b1 && origin >= 0.0) begin
        if (cal !== !done)
            fail("cal is not the inverse of done");
        if (done !== 1'b1 && (range_tx !== 1'b0 || range_rx !== 1'b0))
            fail("range flag raised before done");
    end

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------

    // Internal clock edges once done, the recal restart's own edge excepted
    integer stopped_edges = 0;
    integer running_edges = 0;

    always @(posedge logic_under_test.calibration_clock) if (rst_n === 1'b1) begin
        if (done === 1'b1 && $realtime != restart_time)
            stopped_edges = stopped_edges + 1;
        if (cal === 1'b1)
            running_edges = running_edges + 1;
    end

    // -------------------------------------------------------------------------
    // Expected code and flag of a channel
    // -------------------------------------------------------------------------

    task automatic bounds(input int channel, input int trial, input int code,
                          output int low, output int high);
        if (channel == 0) tx.bounds(trial, code, low, high);
        else              rx.bounds(trial, code, low, high);
    endtask

    function automatic bit misses(input int count, input int neighbour);
        int error;
        int step;
        error = count > TARGET ? count - TARGET : TARGET - count;
        step  = neighbour > count ? neighbour - count : count - neighbour;
        return 2 * error > step + 2;
    endfunction

    // The search restated over codes, on the counts that each window can
    // give. unsure is set where a count's floor and ceiling would decide
    // differently, so that no case rests on a window's phase.
    task automatic expect_channel(input int channel, output int code, output bit flag,
                                  output bit sixth, output bit unsure);
        int low [0:31];
        int high [0:31];
        int kept;
        int trial_code;
        int count_low;
        int count_high;
        int sum_low;
        int sum_high;
        bit all_miss;
        bit any_miss;

        kept   = 0;
        flag   = 1'b0;
        unsure = 1'b0;
        for (int trial = 0; trial < 5; trial++) begin
            trial_code = kept | (16 >> trial);
            bounds(channel, trial, trial_code, count_low, count_high);
            low[trial_code]  = count_low;
            high[trial_code] = count_high;
            if (high[trial_code] < MISSING)    flag   = 1'b1;
            else if (low[trial_code] < MISSING) unsure = 1'b1;
            if (low[trial_code] >= TARGET)      kept   = trial_code;
            else if (high[trial_code] >= TARGET) unsure = 1'b1;
        end

        sixth = kept == 0;
        if (sixth) begin
            bounds(channel, 5, 0, count_low, count_high);
            low[0]  = count_low;
            high[0] = count_high;
            if (high[0] < MISSING)    flag   = 1'b1;
            else if (low[0] < MISSING) unsure = 1'b1;
        end

        // nearer of c and c + 1, a tie keeping c
        code = kept;
        if (kept < 31) begin
            sum_low  = low[kept] + low[kept + 1];
            sum_high = high[kept] + high[kept + 1];
            if (sum_low > 2 * TARGET)        code   = kept + 1;
            else if (sum_high > 2 * TARGET) unsure = 1'b1;
        end

        // range at the ends, on every pair of counts the windows can give
        if (code == 0 || code == 31) begin
            int at;
            int next;
            at       = code;
            next     = code == 0 ? 1 : 30;
            all_miss = 1'b1;
            any_miss = 1'b0;
            for (int a = low[at]; a <= high[at]; a++)
                for (int b = low[next]; b <= high[next]; b++) begin
                    all_miss = all_miss & misses(a, b);
                    any_miss = any_miss | misses(a, b);
                end
            if (all_miss != any_miss) unsure = 1'b1;
            flag = flag | any_miss;
        end
    endtask

    // Nearest code over all 32 codes by window count, without the search.
    // A flat table has no nearest code and a missing reference none either.
    localparam bit SMOOTH_TX = !TX_FLAT && TX_STOP_TRIAL < 0;
    localparam bit SMOOTH_RX = !RX_FLAT && RX_STOP_TRIAL < 0;

    task automatic nearest(input int channel, output int code);
        real best;
        real error;
        code = 0;
        best = 1e9;
        for (int c = 0; c < 32; c++) begin
            if (channel == 0) error = tx.count_at(c) - TARGET;
            else              error = rx.count_at(c) - TARGET;
            error = error < 0.0 ? -error : error;
            if (error < best) begin
                best = error;
                code = c;
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Done
    // -------------------------------------------------------------------------

    integer  code_tx;
    integer  code_rx;
    bit      flag_tx;
    bit      flag_rx;
    bit      sixth_tx;
    bit      sixth_rx;
    bit      unsure_tx;
    bit      unsure_rx;
    real     scale_tx = TX_SCALE;
    real     scale_rx = RX_SCALE;
    string   gain_tx;
    string   gain_rx;
    integer  nearest_tx;
    integer  nearest_rx;
    integer  windows;
    integer  done_rises = 0;
    real     cal_time_ms = -1.0;
    real     recal_time_ms = -1.0;

    always @(posedge done) if (rst_n === 1'b1) begin
        done_time  = $realtime;
        done_rises = done_rises + 1;
        #1;

        gain_tx = "  table";
        gain_rx = "  table";
        if (!TX_TABLE || TX_SHAPED) gain_tx = $sformatf("%s%5.2f", TX_TABLE ? "t" : " ", scale_tx);
        if (!RX_TABLE || RX_SHAPED) gain_rx = $sformatf("%s%5.2f", RX_TABLE ? "t" : " ", scale_rx);
        expect_channel(0, code_tx, flag_tx, sixth_tx, unsure_tx);
        expect_channel(1, code_rx, flag_rx, sixth_rx, unsure_rx);
        windows = $rtoi((done_time - origin) / TRIAL_NS + 0.5);

        if (unsure_tx || unsure_rx)
            fail("a count lies within one of a decision; move the case's gain");
        if (cal !== 1'b0)
            fail("cal did not fall with done");
        if (trim_tx !== code_tx[4:0] || range_tx !== flag_tx)
            fail($sformatf("tx code %0d range %b, expected %0d range %b",
                           trim_tx, range_tx, code_tx, flag_tx));
        if (trim_rx !== code_rx[4:0] || range_rx !== flag_rx)
            fail($sformatf("rx code %0d range %b, expected %0d range %b",
                           trim_rx, range_rx, code_rx, flag_rx));
        nearest(0, nearest_tx);
        nearest(1, nearest_rx);
        if (SMOOTH_TX && trim_tx !== nearest_tx[4:0])
            fail($sformatf("tx code %0d, nearest %0d", trim_tx, nearest_tx));
        if (SMOOTH_RX && trim_rx !== nearest_rx[4:0])
            fail($sformatf("rx code %0d, nearest %0d", trim_rx, nearest_rx));
        if (windows != (sixth_tx || sixth_rx ? 6 : 5))
            fail($sformatf("%0d windows", windows));
        if (done_time - request_time > LIMIT_NS)
            fail("done later than 2 ms after the request");

        if ($realtime > restart_time && restart_time > 0.0)
            recal_time_ms = (done_time - request_time) * 1e-6;
        else
            cal_time_ms = (done_time - request_time) * 1e-6;

        $display("case %-20s %s %s  tx %2d%s  rx %2d%s  windows %0d  %0.4f ms",
                 NAME, gain_tx, gain_rx, trim_tx, range_tx ? " range" : "      ",
                 trim_rx, range_rx ? " range" : "      ", windows,
                 (done_time - request_time) * 1e-6);
    end

    // -------------------------------------------------------------------------
    // Verdict
    // -------------------------------------------------------------------------

    initial begin
        #(END_NS);
        if (done !== 1'b1 || done_time < origin || done_rises == 0)
            fail("the last calibration never ended");
        if (stopped_edges != 0)
            fail($sformatf("%0d internal clock edges after done", stopped_edges));
        if (running_edges < 5 * 2112)
            fail("internal clock did not run through the windows");
        if (RECAL_NS > 0.0 && recal_time_ms < 0.0)
            fail("no calibration after recal");
        failures = failures + tx.failures + rx.failures;
    end

endmodule
