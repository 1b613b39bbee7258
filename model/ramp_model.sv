// Real-number model of the ramp integrator.
// Each STEP cycle follows equation 8 of Renaud et al., v[n] = alpha v[n-1] + d g Vref + e, with
// d = +1 or -1 from UP. The release offset e and the level term act whatever UP is, so an up
// step is g Vref + e and a down step g Vref - e at the same level. Controls are latched at the
// rising edge of CLK as the phase generator does, the step moves in the following low phase, and
// out shows the new level from the next rising edge. While AZ is applied out sits at its
// auto-zero level, and the release sets e from the level at which auto-zero ended.

`timescale 1ns / 1ps

module ramp_model #(
    parameter real GAIN = 272.0e-6,        // g, step over Vref
    parameter real VREF = 1.0,             // VREFP - VREFN
    parameter real ALPHA = 1.0,            // held fraction of the level in a STEP cycle
    parameter real LEAK_V = 0.0,           // drift of the held level in every cycle
    parameter real LEVEL_SLOPE = 0.0,      // step added per volt of output level
    parameter real OFFSET_V = 0.0,         // e after auto-zero at 0 V
    parameter real OFFSET_SLOPE = 0.0,     // e per volt of auto-zero level
    parameter real OFFSET_CURVE = 0.0,     // e per volt squared of auto-zero level
    parameter real AZ_LEVEL_V = 0.0,       // OUTP - OUTN while AZ is applied
    parameter real SWING_V = 0.44          // output clips here
) (
    input  logic CLK,
    input  logic RST,
    input  logic AZ,
    input  logic STEP,
    input  logic UP,
    input  real  vpre,
    output real  out
);

    real  level;
    real  offset;
    logic rst_cycle, az_cycle, step_cycle, up_cycle;
    logic was_az;

    function automatic real clip(input real value);
        if (value > SWING_V) return SWING_V;
        if (value < -SWING_V) return -SWING_V;
        return value;
    endfunction

    function automatic real release_offset(input real az_level);
        return OFFSET_V + OFFSET_SLOPE * az_level + OFFSET_CURVE * az_level * az_level;
    endfunction

    initial begin
        level = 0.0;
        offset = 0.0;
        out = AZ_LEVEL_V;
        {rst_cycle, az_cycle, step_cycle, up_cycle} = 4'b1100;
        was_az = 1'b1;
    end

    always @(posedge CLK) begin
        // low phase of the cycle that ends here
        if (rst_cycle) begin
            level = vpre;
        end else if (!az_cycle && step_cycle) begin
            level = clip(ALPHA * level + (up_cycle ? 1.0 : -1.0) * GAIN * VREF + offset
                         + LEVEL_SLOPE * level);
        end
        level = clip(level + LEAK_V);

        // controls of the cycle that starts here
        {rst_cycle, az_cycle, step_cycle, up_cycle} = {RST, AZ, STEP, UP};
        if (was_az && !az_cycle) begin
            offset = release_offset(level);
        end
        was_az = az_cycle;

        if (az_cycle) begin
            out = AZ_LEVEL_V;
        end else if (rst_cycle) begin
            out = vpre;
        end else begin
            out = level;
        end
    end

endmodule
