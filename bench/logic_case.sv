// One run of the controller around the model and the ADC, with its own monitors and expectations.

`timescale 1ns / 1ps

module logic_case #(
    parameter        NAME = "ideal",
    parameter        CURVE = "adc_ideal.txt",
    parameter real   GAIN = 272.0e-6,
    parameter real   OFFSET_V = 0.0,
    parameter real   SWING_V = 0.44,
    parameter real   VPRE = 0.0,
    parameter int    TARGET = 512,
    parameter int    EXCURSIONS = 8,
    parameter bit    REFRESH = 1'b0,
    parameter bit    EXPECT_FLAG = 1'b0,
    parameter int    RELEASE_NS = 2001,
    parameter int    RESTART_NS = 0,
    parameter int    SEED = 1
) (
    input  logic clk,
    input  logic sample,
    output logic finished
);

    // what the controller must meet
    localparam int HOLD_CYCLES = 32;
    localparam int REFRESH_CYCLES = 2;
    localparam int STEP_LIMIT = 6400;
    localparam int TAIL_CYCLES = 20;

    logic        rst_n;
    logic [9:0]  code;
    logic        ramp_rst, ramp_az, ramp_step, ramp_up;
    logic        done, limit_hit;
    logic [15:0] hits;
    real         preset, out;

    ramp_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .target(10'(TARGET)),
        .excursions(8'(EXCURSIONS)),
        .refresh(REFRESH),
        .ramp_rst(ramp_rst),
        .ramp_az(ramp_az),
        .ramp_step(ramp_step),
        .ramp_up(ramp_up),
        .done(done),
        .limit_hit(limit_hit),
        .hits(hits)
    );

    ramp_model #(
        .GAIN(GAIN),
        .VREF(1.0),
        .OFFSET_V(OFFSET_V),
        .SWING_V(SWING_V)
    ) model (
        .CLK(clk),
        .RST(ramp_rst),
        .AZ(ramp_az),
        .STEP(ramp_step),
        .UP(ramp_up),
        .vpre(preset),
        .out(out)
    );

    adc_model #(.CURVE(CURVE), .SEED(SEED)) adc (
        .sample(sample),
        .vin(out),
        .code(code)
    );

    // expectations, from the curve and the model's steps
    real edge_low, edge_high, band_low, band_high, step_up, step_down;
    int  hits_min, hits_max, reversals_expected, first_expected, first_tolerance;

    // monitors
    real    last_fall;
    bit     hold_done, hold_falls_done, started, az_seen;
    int     hold_count, hold_falls, refresh_count, bad_refresh, missing_hold;
    int     edge_errors, late_steps, done_dropped, ignored_reads;
    int     reversals, misplaced, segment, segment_steps, first_steps, last_steps;
    bit     segment_up, latched_rst, latched_az, latched_step, latched_up;
    int     az_length, done_cycles;
    string  messages[$];
    int     failures;

    task automatic clear();
        hold_done = 0;
        hold_falls_done = 0;
        hold_falls = 0;
        started = 0;
        az_seen = 0;
        hold_count = 0;
        refresh_count = 0;
        bad_refresh = 0;
        missing_hold = 0;
        late_steps = 0;
        done_dropped = 0;
        ignored_reads = 0;
        reversals = 0;
        misplaced = 0;
        segment = 0;
        segment_steps = 0;
        first_steps = -1;
        last_steps = 0;
        az_length = 0;
        done_cycles = 0;
        latched_rst = 1;
        latched_az = 1;
    endtask

    // whole levels of one step that fit in a width, rounded down or up
    function automatic int levels_in(input real width, input real step, input bit round_up);
        real count;
        count = width / step;
        if (count <= 0.0) return 0;
        return round_up ? $rtoi($ceil(count)) : $rtoi($floor(count));
    endfunction

    initial begin
        int  start_code, steps;
        bit  up;
        real step;

        preset = VPRE;
        rst_n = 1'b0;
        finished = 1'b0;
        edge_errors = 0;
        clear();

        // The ADC reads its curve at time 0.
        #1;
        edge_low = adc.transition[TARGET];
        edge_high = adc.transition[TARGET + 1];
        band_low = adc.flicker[TARGET];
        band_high = adc.flicker[TARGET + 1];
        step_up = GAIN + OFFSET_V;
        step_down = GAIN - OFFSET_V;

        // One traverse of the target code per excursion, alternating from the preset's side.
        start_code = adc.settled_code(VPRE);
        up = (start_code <= TARGET);
        hits_min = 0;
        hits_max = 0;
        for (int excursion = 0; excursion < EXCURSIONS; excursion++) begin
            step = ((excursion % 2 == 0) == up) ? step_up : step_down;
            if (excursion == 0 && start_code == TARGET) begin
                // The preset level itself is no step, so a first traverse from inside the code
                // counts the levels above it.
                hits_min += levels_in(edge_high - VPRE - band_high, step, 1'b1) - 1;
                hits_max += levels_in(edge_high - VPRE + band_high, step, 1'b1) - 1;
            end else begin
                hits_min += levels_in(edge_high - edge_low - band_low - band_high, step, 1'b0);
                hits_max += levels_in(edge_high - edge_low + band_low + band_high, step, 1'b1);
            end
        end
        reversals_expected = EXCURSIONS;

        // steps to the far edge of the target code, and the one in flight
        step = up ? step_up : step_down;
        steps = up ? levels_in(edge_high - VPRE, step, 1'b1) : levels_in(VPRE - edge_low, step, 1'b0) + 1;
        first_expected = steps + 1;
        first_tolerance = levels_in(up ? band_high : band_low, step, 1'b1);

        if (EXPECT_FLAG) begin
            hits_min = 0;
            hits_max = 0;
            reversals_expected = 0;
            first_expected = STEP_LIMIT;
            first_tolerance = 0;
        end

        #(RELEASE_NS - 1) rst_n = 1'b1;

        if (RESTART_NS > 0) begin
            #(RESTART_NS - RELEASE_NS) rst_n = 1'b0;
            clear();
            #3000 rst_n = 1'b1;
        end
    end

    // Every control must move at a CLK fall, apart from the asynchronous reset.
    always @(negedge clk) last_fall = $realtime;

    always @(ramp_rst or ramp_az or ramp_step or ramp_up) begin
        if (rst_n && $realtime != last_fall) edge_errors++;
    end

    // cycles as the model latches them
    always @(posedge clk) begin
        if (rst_n) begin
            {latched_rst, latched_az, latched_step, latched_up} = {ramp_rst, ramp_az, ramp_step, ramp_up};

            if (!hold_done) begin
                if (latched_rst && latched_az) begin
                    hold_count++;
                end else begin
                    hold_done = 1;
                    if (latched_step) missing_hold++;
                end
            end else begin
                // refresh pulses and the hold cycle after each
                if (latched_az) begin
                    if (!az_seen) refresh_count++;
                    az_seen = 1;
                    az_length++;
                end else if (az_seen) begin
                    if (az_length != REFRESH_CYCLES) bad_refresh++;
                    if (latched_step) missing_hold++;
                    az_seen = 0;
                    az_length = 0;
                end

                // steps of each direction in a row
                if (latched_step && !latched_az && !latched_rst) begin
                    if (done) late_steps++;
                    if (segment_steps > 0 && latched_up != segment_up) begin
                        if (segment == 0) first_steps = segment_steps;
                        segment++;
                        segment_steps = 0;
                    end
                    segment_up = latched_up;
                    segment_steps++;
                    last_steps = segment_steps;
                end
            end

            if (done) done_cycles++;
        end
    end

    // each read and the controller's answer to it
    always @(negedge clk) begin
        logic [15:0] hits_before;
        logic        up_before, done_before, step_before;
        real         level;
        bit          blind, reversed;

        if (rst_n) begin
            // falls that RST and AZ are held into, counted before the edge
            if (!hold_falls_done) begin
                if (ramp_rst && ramp_az) hold_falls++;
                else hold_falls_done = 1;
            end

            hits_before = hits;
            up_before = ramp_up;
            done_before = done;
            step_before = ramp_step;
            level = out;
            blind = latched_az || latched_rst;

            #1;
            reversed = started && ((ramp_up != up_before) || (done && !done_before && !limit_hit));
            if (step_before) started = 1;

            if (blind && (hits != hits_before || reversed)) ignored_reads++;
            if (done_before && !done) done_dropped++;

            if (reversed) begin
                reversals++;
                if (up_before ? (level < edge_high - band_high) : (level >= edge_low + band_low)) misplaced++;
            end

            if (done && done_cycles >= TAIL_CYCLES) finished = 1'b1;
        end
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            messages.push_back(what);
        end
    endtask

    task automatic report();
        int flag_expected;
        failures = 0;
        flag_expected = EXPECT_FLAG;
        if (first_steps < 0) first_steps = last_steps;

        check(finished, "the run did not end");
        check(limit_hit === EXPECT_FLAG, $sformatf("flag %0b where %0b was expected", limit_hit, flag_expected));
        check(reversals == reversals_expected,
              $sformatf("%0d reversals where %0d were expected", reversals, reversals_expected));
        check(hits >= hits_min && hits <= hits_max,
              $sformatf("%0d target steps outside %0d to %0d", hits, hits_min, hits_max));
        check(misplaced == 0, $sformatf("%0d reversals before the code passed the target", misplaced));
        check(first_steps >= first_expected - first_tolerance && first_steps <= first_expected + first_tolerance,
              $sformatf("first traverse of %0d steps where %0d was expected", first_steps, first_expected));
        check(!EXPECT_FLAG || last_steps == STEP_LIMIT,
              $sformatf("flagged traverse of %0d steps where %0d was expected", last_steps, STEP_LIMIT));
        check(hold_falls >= HOLD_CYCLES, $sformatf("RST and AZ held into %0d falls after the release", hold_falls));
        check(hold_count >= HOLD_CYCLES,
              $sformatf("the ramp latches RST and AZ for %0d cycles after the release", hold_count));
        check(edge_errors == 0, $sformatf("%0d control changes away from a CLK fall", edge_errors));
        check(missing_hold == 0, $sformatf("%0d releases without a hold cycle", missing_hold));
        check(refresh_count == (REFRESH ? EXCURSIONS - 1 : 0), $sformatf("%0d refreshes", refresh_count));
        check(bad_refresh == 0, $sformatf("%0d refreshes not %0d cycles long", bad_refresh, REFRESH_CYCLES));
        check(band_low + band_high == 0.0 || adc.flips > 0, "the target's edges never flickered");
        check(ignored_reads == 0, $sformatf("%0d reads in preset or auto-zero acted on", ignored_reads));
        check(late_steps == 0, $sformatf("%0d steps after the end", late_steps));
        check(done_dropped == 0, "done fell after the end");

        $display("case %-18s %s  hits %0d (%0d to %0d), reversals %0d (%0d), flag %0b (%0b), hold %0d falls and %0d cycles, first traverse %0d (%0d), flicker %0d",
                 NAME, failures == 0 ? "pass" : "FAIL", hits, hits_min, hits_max, reversals, reversals_expected,
                 limit_hit, flag_expected, hold_falls, hold_count, first_steps, first_expected, adc.flips);
        foreach (messages[index]) $display("    %s", messages[index]);
    endtask

endmodule
