// =============================================================================
// converter_model.sv   Real-number model of the converter
// =============================================================================

`timescale 1ns / 1ps

module converter_model #(
    parameter real C_FIXED     = 766e-15,
    parameter real C_BIT4      = 384e-15,
    parameter real C_BIT3      = 192e-15,
    parameter real C_BIT2      = 96e-15,
    parameter real C_BIT1      = 48e-15,
    parameter real C_BIT0      = 24e-15,
    parameter real SWING       = 0.9,
    parameter real T_DEAD0     = 10e-9,
    parameter real T_DEAD1     = 0.0,
    parameter real I_LEAK      = 0.0,
    parameter real GAIN_REF    = 1.0,
    parameter real GAIN_PHOTO  = 1.0,
    parameter real PULSE_WIDTH = 3e-9
) (
    input  real        i_photo,
    input  real        i_reference,
    input  logic       cal,
    input  logic [4:0] trim,
    output logic       spike
);

    localparam real NS = 1e-9;

    // -------------------------------------------------------------------------
    // Node capacitance and current
    // -------------------------------------------------------------------------

    function automatic real capacitance(input logic [4:0] code);
        return C_FIXED
             + (code[4] ? C_BIT4 : 0.0) + (code[3] ? C_BIT3 : 0.0)
             + (code[2] ? C_BIT2 : 0.0) + (code[1] ? C_BIT1 : 0.0)
             + (code[0] ? C_BIT0 : 0.0);
    endfunction

    // Steered current plus leakage out of the node
    function automatic real node_current();
        return (cal === 1'b1 ? GAIN_REF * i_reference : GAIN_PHOTO * i_photo) + I_LEAK;
    endfunction

    function automatic real dead_time(input real current);
        return T_DEAD0 + (current > 0.0 ? T_DEAD1 / current : 0.0);
    endfunction

    // Spike rate, f = I / (C(code) * dV + I * t_dead)
    function automatic real rate(input logic [4:0] code, input real current);
        if (current <= 0.0) return 0.0;
        return current / (capacitance(code) * SWING + current * dead_time(current));
    endfunction

    // -------------------------------------------------------------------------
    // Ramp, trip and reset
    // -------------------------------------------------------------------------

    // The ramp is kept as the fraction of the swing still to go, so a change
    // of current or code in mid-ramp bends it instead of restarting it.
    real     remaining;
    real     slope;
    real     current;
    real     hold;
    realtime segment_start;
    realtime step_delay;

    initial spike = 1'b0;

    always begin
        remaining = 1.0;

        while (remaining > 0.0) begin
            current       = node_current();
            slope         = current / (capacitance(trim) * SWING);
            segment_start = $realtime;

            if (slope > 0.0) begin
                step_delay = remaining / slope / NS;
                fork : ramp
                    begin
                        #(step_delay);
                        remaining = 0.0;
                        disable ramp;
                    end
                    begin
                        @(i_photo or i_reference or cal or trim);
                        remaining = remaining - slope * ($realtime - segment_start) * NS;
                        disable ramp;
                    end
                join
            end else begin
                @(i_photo or i_reference or cal or trim);
            end
        end

        // Spike and node reset
        current = node_current();
        hold    = dead_time(current) - PULSE_WIDTH;
        spike   = 1'b1;
        #(PULSE_WIDTH / NS);
        spike   = 1'b0;
        if (hold > 0.0) #(hold / NS);
    end

endmodule
