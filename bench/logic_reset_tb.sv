// Reset test of ramp_ctrl: no output bit may be X or Z once reset is asserted.

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int OUTPUT_BITS = 22;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [9:0]  code, target;
    logic [7:0]  excursions;
    logic        refresh;
    logic        ramp_rst, ramp_az, ramp_step, ramp_up, done, limit_hit;
    logic [15:0] hits;

    always #500 clk = ~clk;

    ramp_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .target(target),
        .excursions(excursions),
        .refresh(refresh),
        .ramp_rst(ramp_rst),
        .ramp_az(ramp_az),
        .ramp_step(ramp_step),
        .ramp_up(ramp_up),
        .done(done),
        .limit_hit(limit_hit),
        .hits(hits)
    );

    // A code that moves one step per commanded step, so the run goes through its reversals,
    // refreshes and end. It stays X until the inputs are driven.
    logic driven = 1'b0;
    int   level = 100;
    always @(posedge clk) begin
        if (driven && ramp_step && !ramp_az && !ramp_rst) level = ramp_up ? level + 1 : level - 1;
        code = driven ? 10'(level) : 'x;
    end

    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     checks = 0;

    task automatic check_outputs();
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {ramp_rst, ramp_az, ramp_step, ramp_up, done, limit_hit, hits};
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
        end
        checks++;
    endtask

    task automatic drive_inputs();
        driven = 1'b1;
        level = 100;
        target = 10'd103;
        excursions = 8'd3;
        refresh = 1'b1;
    endtask

    task automatic float_inputs();
        driven = 1'b0;
        target = 'x;
        excursions = 'x;
        refresh = 1'bx;
    endtask

    task automatic watch(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            #1 check_outputs();
        end
    endtask

    initial begin
        int count;

        // reset from time 0 with every other input unknown
        float_inputs();
        rst_n = 1'b0;
        #1 check_outputs();
        watch(3);

        // release off an edge and run to the end
        drive_inputs();
        #1600 rst_n = 1'b1;
        watch(120);

        // reset again in the middle of a later run
        float_inputs();
        #200 rst_n = 1'b0;
        #1 check_outputs();
        watch(3);
        drive_inputs();
        #1100 rst_n = 1'b1;
        watch(60);

        count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++) count += unknown[index];
        $display("reset checks %0d, done %b, hits %0d", checks, done, hits);
        $display("unknown_outputs = %0d", count);
        $display("logic reset test ended");
        $finish;
    end

endmodule
