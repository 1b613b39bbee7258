// Model runs of the model bench: two linearity traverses under the controller, and three windows.

`timescale 1ns / 1ps

module model_tb #(
    parameter real GAIN = 272.0e-6,
    parameter real VREF = 1.0,
    parameter real ALPHA = 1.0,
    parameter real LEAK_V = 0.0,
    parameter real LEVEL_SLOPE = 0.0,
    parameter real OFFSET_V = 0.0,
    parameter real OFFSET_SLOPE = 0.0,
    parameter real OFFSET_CURVE = 0.0,
    parameter int CYCLE_LIMIT = 20000
);

    // ideal 10-bit column ADC over 0.8 V
    localparam real ADC_SPAN_V = 0.8;

    function automatic logic [9:0] adc(input real level);
        real scaled;
        scaled = (level + ADC_SPAN_V / 2.0) / ADC_SPAN_V * 1024.0;
        if (scaled < 0.0) return 10'd0;
        if (scaled >= 1023.0) return 10'd1023;
        return 10'($rtoi(scaled));
    endfunction

    // 1 MHz clock, first rise at 500 ns as in the decks
    logic clk = 1'b0;
    always #500 clk = ~clk;

    // reset pulse before the first clock edge
    logic rst_n = 1'b1;
    initial begin
        #100 rst_n = 1'b0;
        #200 rst_n = 1'b1;
    end

    integer levels_file;
    integer cycle = 0;
    initial levels_file = $fopen("model_levels.txt", "w");

    // linearity traverses: from -0.4 V up to code 1022, and from +0.4 V down to code 1
    logic       rst_up, az_up, step_up, dir_up, done_up, limit_up;
    logic       rst_down, az_down, step_down, dir_down, done_down, limit_down;
    logic [15:0] hits_up, hits_down;
    real        out_up, out_down;

    ramp_ctrl ctrl_up (
        .clk(clk), .rst_n(rst_n), .code(adc(out_up)), .target(10'd1022), .excursions(8'd2),
        .refresh(1'b1), .ramp_rst(rst_up), .ramp_az(az_up), .ramp_step(step_up), .ramp_up(dir_up),
        .done(done_up), .limit_hit(limit_up), .hits(hits_up)
    );

    ramp_ctrl ctrl_down (
        .clk(clk), .rst_n(rst_n), .code(adc(out_down)), .target(10'd1), .excursions(8'd2),
        .refresh(1'b1), .ramp_rst(rst_down), .ramp_az(az_down), .ramp_step(step_down),
        .ramp_up(dir_down), .done(done_down), .limit_hit(limit_down), .hits(hits_down)
    );

    ramp_model #(
        .GAIN(GAIN), .VREF(VREF), .ALPHA(ALPHA), .LEAK_V(LEAK_V), .LEVEL_SLOPE(LEVEL_SLOPE),
        .OFFSET_V(OFFSET_V), .OFFSET_SLOPE(OFFSET_SLOPE), .OFFSET_CURVE(OFFSET_CURVE)
    ) model_up (
        .CLK(clk), .RST(rst_up), .AZ(az_up), .STEP(step_up), .UP(dir_up), .vpre(-0.4), .out(out_up)
    );

    ramp_model #(
        .GAIN(GAIN), .VREF(VREF), .ALPHA(ALPHA), .LEAK_V(LEAK_V), .LEVEL_SLOPE(LEVEL_SLOPE),
        .OFFSET_V(OFFSET_V), .OFFSET_SLOPE(OFFSET_SLOPE), .OFFSET_CURVE(OFFSET_CURVE)
    ) model_down (
        .CLK(clk), .RST(rst_down), .AZ(az_down), .STEP(step_down), .UP(dir_down), .vpre(0.4),
        .out(out_down)
    );

    // windows: reset 0 to 23, hold 24, steps 25 to 40, hold 41, read in cycles 25 to 41
    logic window_rst = 1'b1;
    logic window_step = 1'b0;
    real  out_low, out_mid, out_high;

    ramp_model #(
        .GAIN(GAIN), .VREF(VREF), .ALPHA(ALPHA), .LEAK_V(LEAK_V), .LEVEL_SLOPE(LEVEL_SLOPE),
        .OFFSET_V(OFFSET_V), .OFFSET_SLOPE(OFFSET_SLOPE), .OFFSET_CURVE(OFFSET_CURVE)
    ) model_low (
        .CLK(clk), .RST(window_rst), .AZ(window_rst), .STEP(window_step), .UP(1'b1), .vpre(-0.4),
        .out(out_low)
    );

    ramp_model #(
        .GAIN(GAIN), .VREF(VREF), .ALPHA(ALPHA), .LEAK_V(LEAK_V), .LEVEL_SLOPE(LEVEL_SLOPE),
        .OFFSET_V(OFFSET_V), .OFFSET_SLOPE(OFFSET_SLOPE), .OFFSET_CURVE(OFFSET_CURVE)
    ) model_mid (
        .CLK(clk), .RST(window_rst), .AZ(window_rst), .STEP(window_step), .UP(1'b1), .vpre(0.0),
        .out(out_mid)
    );

    ramp_model #(
        .GAIN(GAIN), .VREF(VREF), .ALPHA(ALPHA), .LEAK_V(LEAK_V), .LEVEL_SLOPE(LEVEL_SLOPE),
        .OFFSET_V(OFFSET_V), .OFFSET_SLOPE(OFFSET_SLOPE), .OFFSET_CURVE(OFFSET_CURVE)
    ) model_high (
        .CLK(clk), .RST(window_rst), .AZ(window_rst), .STEP(window_step), .UP(1'b1), .vpre(0.4),
        .out(out_high)
    );

    // Every read happens at a falling edge, before the controls of the next cycle are launched,
    // so the controls seen here are those of the cycle that ends.
    integer up_count = 0;
    integer down_count = 0;
    logic   up_over = 1'b0;
    logic   down_over = 1'b0;

    always @(negedge clk) begin
        // each traverse ends at the refresh that follows its first reversal
        if (up_count > 0 && az_up) up_over = 1'b1;
        if (!up_over && !rst_up && !az_up) begin
            $fdisplay(levels_file, "up %0d %.6f", up_count, out_up * 1e6);
            up_count = up_count + 1;
        end
        if (down_count > 0 && az_down) down_over = 1'b1;
        if (!down_over && !rst_down && !az_down) begin
            $fdisplay(levels_file, "down %0d %.6f", down_count, out_down * 1e6);
            down_count = down_count + 1;
        end

        if (cycle >= 25 && cycle <= 41) begin
            $fdisplay(levels_file, "low %0d %.6f", cycle - 25, out_low * 1e6);
            $fdisplay(levels_file, "mid %0d %.6f", cycle - 25, out_mid * 1e6);
            $fdisplay(levels_file, "high %0d %.6f", cycle - 25, out_high * 1e6);
        end

        cycle = cycle + 1;
        window_rst <= (cycle <= 23);
        window_step <= (cycle >= 25 && cycle <= 40);

        if ((done_up && done_down && cycle > 41) || cycle >= CYCLE_LIMIT) begin
            $fdisplay(levels_file, "status 0 %0d", cycle);
            $fdisplay(levels_file, "limit 0 %0d", limit_up);
            $fdisplay(levels_file, "limit 1 %0d", limit_down);
            $fdisplay(levels_file, "done 0 %0d", done_up);
            $fdisplay(levels_file, "done 1 %0d", done_down);
            $fclose(levels_file);
            $finish;
        end
    end

endmodule
