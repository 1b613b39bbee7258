// Self-checking bench of ramp_ctrl around ramp_model and the behavioural ADC.

`timescale 1ns / 1ps

module logic_tb;

    localparam int MAX_CYCLES = 20000;

    // 1 MHz, falls at whole microseconds, ADC sampling in the middle of the high phase
    logic clk = 1'b0;
    logic sample = 1'b0;
    always #500 clk = ~clk;
    always @(posedge clk) begin
        #250 sample = 1'b1;
        #10 sample = 1'b0;
    end

    // normal runs, one released just after a fall and one just after a rise
    logic [15:0] finished;

    logic_case #(.NAME("ideal_up"), .CURVE("adc_ideal.txt"), .VPRE(-0.3), .TARGET(300), .EXCURSIONS(8))
        ideal_up (.clk(clk), .sample(sample), .finished(finished[0]));
    logic_case #(.NAME("ideal_down"), .CURVE("adc_ideal.txt"), .VPRE(0.3), .TARGET(700), .EXCURSIONS(5),
                 .RELEASE_NS(2501))
        ideal_down (.clk(clk), .sample(sample), .finished(finished[1]));

    // code widths
    logic_case #(.NAME("wide"), .CURVE("adc_wide_narrow.txt"), .VPRE(0.0), .TARGET(600), .EXCURSIONS(8))
        wide (.clk(clk), .sample(sample), .finished(finished[2]));
    logic_case #(.NAME("narrow"), .CURVE("adc_wide_narrow.txt"), .VPRE(0.2), .TARGET(601), .EXCURSIONS(8))
        narrow (.clk(clk), .sample(sample), .finished(finished[3]));
    logic_case #(.NAME("missing"), .CURVE("adc_missing.txt"), .VPRE(-0.3), .TARGET(400), .EXCURSIONS(6))
        missing (.clk(clk), .sample(sample), .finished(finished[4]));

    // targets the ramp never reaches, past the model's swing and past the ADC's curve
    logic_case #(.NAME("beyond_swing"), .CURVE("adc_ideal.txt"), .SWING_V(0.3), .VPRE(0.0), .TARGET(1000),
                 .EXCURSIONS(4), .EXPECT_FLAG(1))
        beyond_swing (.clk(clk), .sample(sample), .finished(finished[5]));
    logic_case #(.NAME("beyond_curve"), .CURVE("adc_gain_error.txt"), .VPRE(0.0), .TARGET(1010),
                 .EXCURSIONS(4), .EXPECT_FLAG(1))
        beyond_curve (.clk(clk), .sample(sample), .finished(finished[6]));

    logic_case #(.NAME("flicker"), .CURVE("adc_flicker.txt"), .VPRE(-0.3), .TARGET(300), .EXCURSIONS(12),
                 .SEED(7))
        flicker (.clk(clk), .sample(sample), .finished(finished[7]));

    // Up steps of 150 uV and down steps of 126.6 uV, from +0.4 V to the bottom code in one traverse.
    // The excursions after it take the run past 6,400 steps in all, which only a limit that restarts
    // at each reversal allows.
    logic_case #(.NAME("slow_down_step"), .CURVE("adc_ideal.txt"), .GAIN(138.3e-6), .OFFSET_V(11.7e-6),
                 .VPRE(0.4), .TARGET(1), .EXCURSIONS(16))
        slow_down_step (.clk(clk), .sample(sample), .finished(finished[8]));

    // refresh at every reversal, each against the same run without
    logic_case #(.NAME("refresh_900"), .CURVE("adc_ideal.txt"), .OFFSET_V(4.0e-6), .VPRE(0.0), .TARGET(900),
                 .EXCURSIONS(6), .REFRESH(1))
        refresh_900 (.clk(clk), .sample(sample), .finished(finished[9]));
    logic_case #(.NAME("no_refresh_900"), .CURVE("adc_ideal.txt"), .OFFSET_V(4.0e-6), .VPRE(0.0), .TARGET(900),
                 .EXCURSIONS(6))
        no_refresh_900 (.clk(clk), .sample(sample), .finished(finished[10]));
    logic_case #(.NAME("refresh_512"), .CURVE("adc_ideal.txt"), .OFFSET_V(4.0e-6), .VPRE(-0.3), .TARGET(512),
                 .EXCURSIONS(6), .REFRESH(1))
        refresh_512 (.clk(clk), .sample(sample), .finished(finished[11]));
    logic_case #(.NAME("no_refresh_512"), .CURVE("adc_ideal.txt"), .OFFSET_V(4.0e-6), .VPRE(-0.3), .TARGET(512),
                 .EXCURSIONS(6))
        no_refresh_512 (.clk(clk), .sample(sample), .finished(finished[12]));

    // a second reset in the middle of a run, and a run of one excursion
    logic_case #(.NAME("restart"), .CURVE("adc_ideal.txt"), .VPRE(0.0), .TARGET(200), .EXCURSIONS(4),
                 .RESTART_NS(150200))
        restart (.clk(clk), .sample(sample), .finished(finished[13]));
    logic_case #(.NAME("one_excursion"), .CURVE("adc_ideal.txt"), .VPRE(0.35), .TARGET(800), .EXCURSIONS(1))
        one_excursion (.clk(clk), .sample(sample), .finished(finished[14]));

    // a preset inside the target code, whose level must not count as a step
    logic_case #(.NAME("preset_on_target"), .CURVE("adc_ideal.txt"), .VPRE(0.0002), .TARGET(512),
                 .EXCURSIONS(4))
        preset_on_target (.clk(clk), .sample(sample), .finished(finished[15]));

    int failures;

    task automatic compare_refresh(input string name, input int with_refresh, input int without_refresh);
        string verdict;
        verdict = (with_refresh == without_refresh) ? "pass" : "FAIL";
        if (with_refresh != without_refresh) failures++;
        $display("case %-18s %s  hits %0d with refresh, %0d without", name, verdict, with_refresh, without_refresh);
    endtask

    initial begin
        string dump;
        if ($value$plusargs("vcd=%s", dump)) begin
            $dumpfile(dump);
            $dumpvars(0, logic_tb);
        end

        for (int cycle = 0; cycle < MAX_CYCLES && finished !== 16'hffff; cycle++) @(posedge clk);

        failures = 0;
        ideal_up.report();          failures += ideal_up.failures;
        ideal_down.report();        failures += ideal_down.failures;
        wide.report();              failures += wide.failures;
        narrow.report();            failures += narrow.failures;
        missing.report();           failures += missing.failures;
        beyond_swing.report();      failures += beyond_swing.failures;
        beyond_curve.report();      failures += beyond_curve.failures;
        flicker.report();           failures += flicker.failures;
        slow_down_step.report();    failures += slow_down_step.failures;
        refresh_900.report();       failures += refresh_900.failures;
        no_refresh_900.report();    failures += no_refresh_900.failures;
        refresh_512.report();       failures += refresh_512.failures;
        no_refresh_512.report();    failures += no_refresh_512.failures;
        restart.report();           failures += restart.failures;
        one_excursion.report();     failures += one_excursion.failures;
        preset_on_target.report();  failures += preset_on_target.failures;
        compare_refresh("refresh_900_count", refresh_900.hits, no_refresh_900.hits);
        compare_refresh("refresh_512_count", refresh_512.hits, no_refresh_512.hits);

        $display("failures = %0d", failures);
        $display("logic bench ended");
        $finish;
    end

endmodule
