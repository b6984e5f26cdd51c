// =============================================================================
// converter_model.sv   Real-number model of the converter
// =============================================================================

`timescale 1ns / 1ps

// The defaults are the tt figures of the model bench in the clean-clone CI
// run of commit 65f1ce6 (bench/model.py at tt on the extracted core). The
// logic bench runs on them. The model bench passes the figures of its own
// block simulations instead.
module converter_model #(
    // node capacitance at code 0 and per trim bit, each bit alone
    parameter real C_FIXED         = 765.5e-15,
    parameter real C_BIT4          = 391.7e-15,
    parameter real C_BIT3          = 202.8e-15,
    parameter real C_BIT2          = 101.7e-15,
    parameter real C_BIT1          = 49.71e-15,
    parameter real C_BIT0          = 23.14e-15,

    // coupling between the bottom plates of two bits, which adds to the
    // node only while one of the two is on
    parameter real C_COUPLE_01     = 5.5e-15,
    parameter real C_COUPLE_02     = 0.9194e-15,
    parameter real C_COUPLE_03     = 2.486e-15,
    parameter real C_COUPLE_04     = 0.2254e-15,
    parameter real C_COUPLE_12     = 7.116e-15,
    parameter real C_COUPLE_13     = 3.304e-15,
    parameter real C_COUPLE_14     = 0.3933e-15,
    parameter real C_COUPLE_23     = 10.16e-15,
    parameter real C_COUPLE_24     = 0.7407e-15,
    parameter real C_COUPLE_34     = 1.452e-15,

    // start level after the reset switch opens at code 0 and code 16, and vth
    parameter real V_SUPPLY        = 1.2000,
    parameter real KICK_FIXED      = 11.22e-15,
    parameter real KICK_BIT4       = -1.037e-15,
    parameter real KICK_BIT3       = -1.394e-15,
    parameter real KICK_BIT2       = -1.271e-15,
    parameter real KICK_BIT1       = -1.086e-15,
    parameter real KICK_BIT0       = -0.4204e-15,
    parameter real V_THRESHOLD     = 0.3000,

    parameter real I_TRIP_LOW      = 30e-9,
    parameter real I_TRIP_MID      = 1e-6,
    parameter real I_TRIP_HIGH     = 3e-6,
    parameter real T_TRIP_LOW      = -33.27e-9,
    parameter real T_TRIP_MID      = 6.611e-9,
    parameter real T_TRIP_HIGH     = 5.689e-9,

    // cmp to reset switch open, at code 0 and code 16
    parameter real T_RESET_LOW     = 4.661e-9,
    parameter real T_RESET_HIGH    = 4.717e-9,

    // path transfer against node voltage at three levels
    parameter real V_LOW           = 0.3000,
    parameter real V_MID           = 0.7440,
    parameter real V_HIGH          = 1.1640,

    // leakage out of the node at five levels at code 0, and the share that
    // each enabled bit's plate-short gates add
    parameter real V_LEAK0         = 0.3000,
    parameter real V_LEAK1         = 0.7440,
    parameter real V_LEAK2         = 1.0800,
    parameter real V_LEAK3         = 1.1400,
    parameter real V_LEAK4         = 1.1880,
    parameter real LEAK0           = 0.002058e-9,
    parameter real LEAK1           = 0.01434e-9,
    parameter real LEAK2           = 0.02517e-9,
    parameter real LEAK3           = 0.02098e-9,
    parameter real LEAK4           = 0.06352e-9,
    parameter real LEAK_PER_BIT0   = 0.0003654e-9,
    parameter real LEAK_PER_BIT1   = -0.0008033e-9,
    parameter real LEAK_PER_BIT2   = -0.002516e-9,
    parameter real LEAK_PER_BIT3   = -0.002869e-9,
    parameter real LEAK_PER_BIT4   = -0.004244e-9,
    parameter real GAIN_PHOTO_LOW  = 1.0000,
    parameter real GAIN_PHOTO_MID  = 1.0000,
    parameter real GAIN_PHOTO_HIGH = 1.0000,
    parameter real GAIN_REF_LOW    = 0.9992,
    parameter real GAIN_REF_MID    = 0.9992,
    parameter real GAIN_REF_HIGH   = 0.9992,

    parameter real PULSE_WIDTH     = 3.754e-9
) (
    input  real        i_photo,
    input  real        i_reference,
    input  logic       cal,
    input  logic [4:0] trim,
    output logic       spike
);

    localparam real NS       = 1e-9;
    localparam int  SEGMENTS = 16;

    // every bit off, and bit 4 alone
    localparam real C_CODE0  = C_FIXED;
    localparam real C_CODE16 = C_FIXED + C_BIT4 + C_COUPLE_04 + C_COUPLE_14 + C_COUPLE_24 + C_COUPLE_34;

    // -------------------------------------------------------------------------
    // Capacitance, swing and charge per period
    // -------------------------------------------------------------------------

    function automatic real couple(input logic first, input logic second, input real c);
        return first != second ? c : 0.0;
    endfunction

    function automatic real capacitance(input logic [4:0] code);
        return C_FIXED
             + (code[4] ? C_BIT4 : 0.0) + (code[3] ? C_BIT3 : 0.0)
             + (code[2] ? C_BIT2 : 0.0) + (code[1] ? C_BIT1 : 0.0)
             + (code[0] ? C_BIT0 : 0.0)
             + couple(code[0], code[1], C_COUPLE_01) + couple(code[0], code[2], C_COUPLE_02)
             + couple(code[0], code[3], C_COUPLE_03) + couple(code[0], code[4], C_COUPLE_04)
             + couple(code[1], code[2], C_COUPLE_12) + couple(code[1], code[3], C_COUPLE_13)
             + couple(code[1], code[4], C_COUPLE_14) + couple(code[2], code[3], C_COUPLE_23)
             + couple(code[2], code[4], C_COUPLE_24) + couple(code[3], code[4], C_COUPLE_34);
    endfunction

    // Where the code's capacitance lies between code 0 (0) and code 16 (1)
    function automatic real position(input logic [4:0] code);
        return (capacitance(code) - C_CODE0) / (C_CODE16 - C_CODE0);
    endfunction

    // Start level: the release kick's charge, less what the enabled plates
    // give back while their switches settle, over the node capacitance
    function automatic real start_level(input logic [4:0] code);
        real kick;
        kick = KICK_FIXED + (code[4] ? KICK_BIT4 : 0.0) + (code[3] ? KICK_BIT3 : 0.0)
             + (code[2] ? KICK_BIT2 : 0.0) + (code[1] ? KICK_BIT1 : 0.0) + (code[0] ? KICK_BIT0 : 0.0);
        return V_SUPPLY + kick / capacitance(code);
    endfunction

    // -------------------------------------------------------------------------
    // Node current
    // -------------------------------------------------------------------------

    function automatic real segment(input real v, input real v0, input real v1, input real i0, input real i1);
        return i0 + (i1 - i0) * (v - v0) / (v1 - v0);
    endfunction

    function automatic real between(input real v, input real low, input real mid, input real high);
        if (v <= V_LOW) return low;
        if (v <= V_MID) return segment(v, V_LOW, V_MID, low, mid);
        if (v <= V_HIGH) return segment(v, V_MID, V_HIGH, mid, high);
        return high;
    endfunction

    function automatic real leak_table(input real v, input real i0, input real i1, input real i2,
                                       input real i3, input real i4);
        if (v <= V_LEAK0) return i0;
        if (v <= V_LEAK1) return segment(v, V_LEAK0, V_LEAK1, i0, i1);
        if (v <= V_LEAK2) return segment(v, V_LEAK1, V_LEAK2, i1, i2);
        if (v <= V_LEAK3) return segment(v, V_LEAK2, V_LEAK3, i2, i3);
        if (v <= V_LEAK4) return segment(v, V_LEAK3, V_LEAK4, i3, i4);
        return i4;
    endfunction

    function automatic real leakage(input real v, input logic [4:0] code);
        return leak_table(v, LEAK0, LEAK1, LEAK2, LEAK3, LEAK4)
             + $countones(code) * leak_table(v, LEAK_PER_BIT0, LEAK_PER_BIT1, LEAK_PER_BIT2,
                                             LEAK_PER_BIT3, LEAK_PER_BIT4);
    endfunction

    // Current out of the node at node voltage v, I = g(v) * Iin + Ileak(v, code)
    function automatic real node_current(input real v, input real current, input logic path,
                                         input logic [4:0] code);
        real gain;
        gain = path ? between(v, GAIN_REF_LOW, GAIN_REF_MID, GAIN_REF_HIGH)
                    : between(v, GAIN_PHOTO_LOW, GAIN_PHOTO_MID, GAIN_PHOTO_HIGH);
        return gain * current + leakage(v, code);
    endfunction

    // -------------------------------------------------------------------------
    // Period
    // -------------------------------------------------------------------------

    // Ramp time, t = Q * mean over the swing of 1 / I(v), with v falling
    // linearly in charge from the start level to vth. Zero when the node
    // current does not discharge the node.
    function automatic real ramp_time(input logic [4:0] code, input real current, input logic path);
        real start;
        real charge;
        real v;
        real node;
        real sum;
        start = start_level(code);
        sum   = 0.0;
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            v    = start - (segment + 0.5) / SEGMENTS * (start - V_THRESHOLD);
            node = node_current(v, current, path, code);
            if (node <= 0.0) return 0.0;
            sum  = sum + 1.0 / node;
        end
        charge = capacitance(code) * (start - V_THRESHOLD);
        return charge * sum / SEGMENTS;
    endfunction

    // Trip delay interpolated in log current, at the slope of code 16
    function automatic real trip_delay(input logic [4:0] code, input real current);
        real equivalent;
        equivalent = current * C_CODE16 / capacitance(code);
        if (equivalent <= I_TRIP_LOW) return T_TRIP_LOW;
        if (equivalent <= I_TRIP_MID)
            return T_TRIP_LOW + (T_TRIP_MID - T_TRIP_LOW)
                 * $ln(equivalent / I_TRIP_LOW) / $ln(I_TRIP_MID / I_TRIP_LOW);
        if (equivalent <= I_TRIP_HIGH)
            return T_TRIP_MID + (T_TRIP_HIGH - T_TRIP_MID)
                 * $ln(equivalent / I_TRIP_MID) / $ln(I_TRIP_HIGH / I_TRIP_MID);
        return T_TRIP_HIGH;
    endfunction

    // Reset time grows with the capacitance the switch must restore
    function automatic real reset_time(input logic [4:0] code);
        return T_RESET_LOW + (T_RESET_HIGH - T_RESET_LOW) * position(code);
    endfunction

    function automatic real dead_time(input logic [4:0] code, input real current);
        return trip_delay(code, current) + reset_time(code);
    endfunction

    // Spike rate, f = 1 / (t_ramp + t_dead)
    function automatic real rate(input logic [4:0] code, input real current, input logic path);
        real ramp;
        ramp = ramp_time(code, current, path);
        if (ramp <= 0.0) return 0.0;
        return 1.0 / (ramp + dead_time(code, current));
    endfunction

    // -------------------------------------------------------------------------
    // Ramp, trip and reset
    // -------------------------------------------------------------------------

    function automatic real input_current();
        return cal === 1'b1 ? i_reference : i_photo;
    endfunction

    // The wait to the trip is kept as the fraction still to go, so a change
    // of current or code in mid-ramp bends it instead of restarting it. The
    // trip delay joins the ramp because it is negative where the comparator
    // offset fires it above vth.
    real     remaining;
    real     to_trip;
    real     width;
    realtime segment_start;
    realtime step_delay;

    initial spike = 1'b0;

    always begin
        remaining = 1.0;

        while (remaining > 0.0) begin
            to_trip = ramp_time(trim, input_current(), cal === 1'b1);
            if (to_trip > 0.0) to_trip = to_trip + trip_delay(trim, input_current());
            segment_start = $realtime;

            if (to_trip > 0.0) begin
                step_delay = remaining * to_trip / NS;
                fork : ramp_wait
                    begin
                        #(step_delay);
                        remaining = 0.0;
                        disable ramp_wait;
                    end
                    begin
                        @(i_photo or i_reference or cal or trim);
                        remaining = remaining - ($realtime - segment_start) * NS / to_trip;
                        disable ramp_wait;
                    end
                join
            end else begin
                @(i_photo or i_reference or cal or trim);
            end
        end

        // Spike, with the node in reset until the switch opens
        width = reset_time(trim) < PULSE_WIDTH ? reset_time(trim) : PULSE_WIDTH;
        spike = 1'b1;
        #(width / NS);
        spike = 1'b0;
        #((reset_time(trim) - width) / NS);
    end

endmodule
