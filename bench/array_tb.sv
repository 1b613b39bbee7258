// Self-checking bench of the array controller, its monitors and the tester's serial ports.

`timescale 1ns / 1ps

module array_tb;

    localparam int CASES = 16;
    localparam int MAX_CYCLES = 60000;
    localparam int COLUMNS = 16;

    // tt parameters of ramp_model.sv as the model bench printed them in the CI run of 141f31c
    localparam real TT_GAIN = 2.731795e-04;
    localparam real TT_ALPHA = 9.999990e-01;
    localparam real TT_LEAK_V = 1.533690e-09;
    localparam real TT_LEVEL_SLOPE = 8.640686e-07;
    localparam real TT_OFFSET_V = -9.083431e-09;
    localparam real TT_OFFSET_SLOPE = -9.700115e-08;
    localparam real TT_OFFSET_CURVE = 2.054817e-08;

    // short list of the runs compared with each other
    localparam QUIET_LIST = "127 255 383 511 512 639 767 895";

    // 1 MHz, falls at whole microseconds, ADC sampling in the middle of the high phase
    logic clk = 1'b0;
    logic sample = 1'b0;
    always #500 clk = ~clk;
    always @(posedge clk) begin
        #250 sample = 1'b1;
        #10 sample = 1'b0;
    end

    logic [CASES-1:0] finished;

    // normal runs on the target list, at tt and at the ends of the step range (150 and 400 uV, with
    // e adding to the up step and taking from the down step)
    array_case #(.NAME("normal_tt"), .GAIN(TT_GAIN), .ALPHA(TT_ALPHA), .LEAK_V(TT_LEAK_V),
                 .LEVEL_SLOPE(TT_LEVEL_SLOPE), .OFFSET_V(TT_OFFSET_V), .OFFSET_SLOPE(TT_OFFSET_SLOPE),
                 .OFFSET_CURVE(TT_OFFSET_CURVE), .WRITE_FILES(1))
        normal_tt (.clk(clk), .sample(sample), .finished(finished[0]));
    array_case #(.NAME("normal_step_150"), .GAIN(150.0e-6), .OFFSET_V(11.7e-6), .WRITE_FILES(1), .SEED(2))
        normal_step_150 (.clk(clk), .sample(sample), .finished(finished[1]));
    array_case #(.NAME("normal_step_400"), .GAIN(400.0e-6), .OFFSET_V(-11.7e-6), .WRITE_FILES(1), .SEED(3))
        normal_step_400 (.clk(clk), .sample(sample), .finished(finished[2]));

    // Columns that never pass. Without transition noise the counts of the other columns are held
    // to the whole levels that fit in each code.
    array_case #(.NAME("stuck_low"), .GAIN(TT_GAIN), .ALPHA(TT_ALPHA), .LEAK_V(TT_LEAK_V),
                 .LEVEL_SLOPE(TT_LEVEL_SLOPE), .OFFSET_V(TT_OFFSET_V), .OFFSET_SLOPE(TT_OFFSET_SLOPE),
                 .OFFSET_CURVE(TT_OFFSET_CURVE), .NOISE_LSB(0.0), .STUCK_COLUMN(5), .STUCK_CODE(0),
                 .WRITE_FILES(1))
        stuck_low (.clk(clk), .sample(sample), .finished(finished[3]));
    array_case #(.NAME("stuck_high"), .GAIN(TT_GAIN), .ALPHA(TT_ALPHA), .LEAK_V(TT_LEAK_V),
                 .LEVEL_SLOPE(TT_LEVEL_SLOPE), .OFFSET_V(TT_OFFSET_V), .OFFSET_SLOPE(TT_OFFSET_SLOPE),
                 .OFFSET_CURVE(TT_OFFSET_CURVE), .NOISE_LSB(0.0), .STUCK_COLUMN(9), .STUCK_CODE(1023),
                 .WRITE_FILES(1))
        stuck_high (.clk(clk), .sample(sample), .finished(finished[4]));
    array_case #(.NAME("offset_40"), .GAIN(TT_GAIN), .ALPHA(TT_ALPHA), .LEAK_V(TT_LEAK_V),
                 .LEVEL_SLOPE(TT_LEVEL_SLOPE), .OFFSET_V(TT_OFFSET_V), .OFFSET_SLOPE(TT_OFFSET_SLOPE),
                 .OFFSET_CURVE(TT_OFFSET_CURVE), .NOISE_LSB(0.0), .OFF_COLUMN(12), .OFF_LSB(40.0),
                 .WRITE_FILES(1))
        offset_40 (.clk(clk), .sample(sample), .finished(finished[5]));

    // lists the controller must refuse
    array_case #(.NAME("descending"), .LIST("700 600 500"), .EXPECT_ERROR(1))
        descending (.clk(clk), .sample(sample), .finished(finished[6]));
    array_case #(.NAME("odd_excursions"), .LIST("255 511 767"), .EXCURSIONS(7), .EXPECT_ERROR(1))
        odd_excursions (.clk(clk), .sample(sample), .finished(finished[7]));
    array_case #(.NAME("empty_list"), .LIST(""), .EXTRA_BITS(5), .EXPECT_ERROR(1))
        empty_list (.clk(clk), .sample(sample), .finished(finished[8]));

    // Adjacent targets, and a list of one code below the calibration's end, which needs a move
    array_case #(.NAME("adjacent"), .LIST("600 601"), .GAIN(TT_GAIN), .ALPHA(TT_ALPHA), .LEAK_V(TT_LEAK_V),
                 .LEVEL_SLOPE(TT_LEVEL_SLOPE), .OFFSET_V(TT_OFFSET_V), .OFFSET_SLOPE(TT_OFFSET_SLOPE),
                 .OFFSET_CURVE(TT_OFFSET_CURVE), .NOISE_LSB(0.0))
        adjacent (.clk(clk), .sample(sample), .finished(finished[9]));
    array_case #(.NAME("one_code"), .LIST("24"), .GAIN(TT_GAIN), .ALPHA(TT_ALPHA), .LEAK_V(TT_LEAK_V),
                 .LEVEL_SLOPE(TT_LEVEL_SLOPE), .OFFSET_V(TT_OFFSET_V), .OFFSET_SLOPE(TT_OFFSET_SLOPE),
                 .OFFSET_CURVE(TT_OFFSET_CURVE), .NOISE_LSB(0.0))
        one_code (.clk(clk), .sample(sample), .finished(finished[10]));

    // Runs whose counts must equal those of the quiet run: a constant e, no leak and no noise, so
    // that extra cycles of hold, auto-zero or reset leave every level where it was.
    array_case #(.NAME("quiet"), .LIST(QUIET_LIST), .OFFSET_V(4.0e-6), .NOISE_LSB(0.0))
        quiet (.clk(clk), .sample(sample), .finished(finished[11]));
    array_case #(.NAME("refresh"), .LIST(QUIET_LIST), .OFFSET_V(4.0e-6), .NOISE_LSB(0.0), .REFRESH(1))
        refresh (.clk(clk), .sample(sample), .finished(finished[12]));
    array_case #(.NAME("slow_readout"), .LIST(QUIET_LIST), .OFFSET_V(4.0e-6), .NOISE_LSB(0.0), .SHIFT_NS(2003.0),
                 .EXPECT_HOLD(1))
        slow_readout (.clk(clk), .sample(sample), .finished(finished[13]));
    array_case #(.NAME("restart"), .LIST(QUIET_LIST), .OFFSET_V(4.0e-6), .NOISE_LSB(0.0), .RESTART_NS(7000200))
        restart (.clk(clk), .sample(sample), .finished(finished[14]));

    // Refresh with noise, where the level read again after each refresh can fall back on the target
    // and must not count twice.
    array_case #(.NAME("refresh_noise"), .LIST(QUIET_LIST), .GAIN(TT_GAIN), .ALPHA(TT_ALPHA), .LEAK_V(TT_LEAK_V),
                 .LEVEL_SLOPE(TT_LEVEL_SLOPE), .OFFSET_V(TT_OFFSET_V), .OFFSET_SLOPE(TT_OFFSET_SLOPE),
                 .OFFSET_CURVE(TT_OFFSET_CURVE), .REFRESH(1))
        refresh_noise (.clk(clk), .sample(sample), .finished(finished[15]));

    int failures;

    // every frame of a run against the quiet run's
    `define COMPARE_QUIET(run) \
        begin \
            int differences; \
            differences = 0; \
            if (run.tester.frames != quiet.tester.frames) differences++; \
            for (int slot = 0; slot < quiet.tester.frames * COLUMNS; slot++) begin \
                if (run.tester.count_up[slot] != quiet.tester.count_up[slot] \
                    || run.tester.count_down[slot] != quiet.tester.count_down[slot] \
                    || run.tester.stuck[slot] != quiet.tester.stuck[slot]) differences++; \
            end \
            if (differences != 0) failures++; \
            $display("case %-18s %s  %0d of %0d column frames differ from those of quiet", `"run``_counts`", \
                     differences == 0 ? "pass" : "FAIL", differences, quiet.tester.frames * COLUMNS); \
        end

    initial begin
        string dump;
        if ($value$plusargs("vcd=%s", dump)) begin
            $dumpfile(dump);
            $dumpvars(0, array_tb);
        end

        for (int cycle = 0; cycle < MAX_CYCLES && finished !== '1; cycle++) @(posedge clk);

        failures = 0;
        normal_tt.report();        failures += normal_tt.failures;
        normal_step_150.report();  failures += normal_step_150.failures;
        normal_step_400.report();  failures += normal_step_400.failures;
        stuck_low.report();        failures += stuck_low.failures;
        stuck_high.report();       failures += stuck_high.failures;
        offset_40.report();        failures += offset_40.failures;
        descending.report();       failures += descending.failures;
        odd_excursions.report();   failures += odd_excursions.failures;
        empty_list.report();       failures += empty_list.failures;
        adjacent.report();         failures += adjacent.failures;
        one_code.report();         failures += one_code.failures;
        quiet.report();            failures += quiet.failures;
        refresh.report();          failures += refresh.failures;
        slow_readout.report();     failures += slow_readout.failures;
        restart.report();          failures += restart.failures;
        refresh_noise.report();    failures += refresh_noise.failures;
        `COMPARE_QUIET(refresh)
        `COMPARE_QUIET(slow_readout)
        `COMPARE_QUIET(restart)

        $display("stuck_low test time = %0d cycles against %0d, %0d other columns counted", stuck_low.cycles,
                 normal_tt.cycles, stuck_low.counted_columns);
        $display("stuck_high test time = %0d cycles against %0d, %0d other columns counted", stuck_high.cycles,
                 normal_tt.cycles, stuck_high.counted_columns);
        $display("offset_40 test time = %0d cycles against %0d, %0d other columns counted", offset_40.cycles,
                 normal_tt.cycles, offset_40.counted_columns);
        $display("failures = %0d", failures);
        $display("test_cycles = %0d", normal_tt.cycles);
        $display("array bench ended");
        $finish;
    end

endmodule
