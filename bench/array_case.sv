// One run of the array controller around the model, 16 column ADCs and the tester, with its checks.

`timescale 1ns / 1ps

module array_case #(
    parameter        NAME = "normal",
    parameter        LIST = "file",
    parameter int    EXCURSIONS = 8,
    parameter bit    REFRESH = 1'b0,
    parameter real   GAIN = 272.0e-6,
    parameter real   ALPHA = 1.0,
    parameter real   LEAK_V = 0.0,
    parameter real   LEVEL_SLOPE = 0.0,
    parameter real   OFFSET_V = 0.0,
    parameter real   OFFSET_SLOPE = 0.0,
    parameter real   OFFSET_CURVE = 0.0,
    parameter real   VPRE = -0.43,
    parameter real   NOISE_LSB = 0.15,
    parameter real   SHIFT_NS = 307.0,
    parameter int    EXTRA_BITS = 0,
    parameter int    STUCK_COLUMN = -1,
    parameter int    STUCK_CODE = 0,
    parameter int    OFF_COLUMN = -1,
    parameter real   OFF_LSB = 40.0,
    parameter bit    EXPECT_ERROR = 1'b0,
    parameter bit    EXPECT_HOLD = 1'b0,
    parameter int    RESTART_NS = 0,
    parameter bit    WRITE_FILES = 1'b0,
    parameter int    SEED = 1
) (
    input  logic clk,
    input  logic sample,
    output logic finished
);

    localparam int  COLUMNS = 16;
    localparam int  COUNT_BITS = 13;
    localparam int  REFERENCE_LOW = 32;
    localparam int  REFERENCE_HIGH = 992;
    localparam int  CODES = 1024;
    localparam real LSB = 0.8 / 1024;
    localparam int  TAIL_CYCLES = 20;
    localparam int  REJECT_CYCLES = 400;
    localparam real RELEASE_NS = 2001;

    // the case's own clock, stopped when it has ended
    logic                    case_clk;
    logic                    rst_n;
    logic [COLUMNS-1:0][9:0] codes;
    logic                    shift_clk, list_load, list_in, read_valid, read_data;
    logic                    ramp_rst, ramp_az, ramp_step, ramp_up, done, error;
    real                     preset, out;

    assign case_clk = clk && !finished;

    ramp_array_ctrl #(.COLUMNS(COLUMNS), .COUNT_BITS(COUNT_BITS)) dut (
        .clk(case_clk),
        .rst_n(rst_n),
        .codes(codes),
        .column_enable({COLUMNS{1'b1}}),
        .excursions(8'(EXCURSIONS)),
        .refresh(REFRESH),
        .shift_clk(shift_clk),
        .list_load(list_load),
        .list_in(list_in),
        .read_valid(read_valid),
        .read_data(read_data),
        .ramp_rst(ramp_rst),
        .ramp_az(ramp_az),
        .ramp_step(ramp_step),
        .ramp_up(ramp_up),
        .done(done),
        .error(error)
    );

    ramp_model #(
        .GAIN(GAIN),
        .VREF(1.0),
        .ALPHA(ALPHA),
        .LEAK_V(LEAK_V),
        .LEVEL_SLOPE(LEVEL_SLOPE),
        .OFFSET_V(OFFSET_V),
        .OFFSET_SLOPE(OFFSET_SLOPE),
        .OFFSET_CURVE(OFFSET_CURVE)
    ) model (
        .CLK(case_clk),
        .RST(ramp_rst),
        .AZ(ramp_az),
        .STEP(ramp_step),
        .UP(ramp_up),
        .vpre(preset),
        .out(out)
    );

    array_tester #(.COLUMNS(COLUMNS), .COUNT_BITS(COUNT_BITS), .SHIFT_NS(SHIFT_NS), .LIST(LIST),
                   .EXTRA_BITS(EXTRA_BITS)) tester (
        .running(!finished),
        .rst_n(rst_n),
        .read_valid(read_valid),
        .read_data(read_data),
        .shift_clk(shift_clk),
        .list_load(list_load),
        .list_in(list_in)
    );

    // each column's curve, copied where a loop can index it
    real truth [COLUMNS * CODES];

    for (genvar column = 0; column < COLUMNS; column++) begin : column_adc
        array_adc #(
            .COLUMN(column),
            .SEED(SEED),
            .NOISE_LSB(NOISE_LSB),
            .EXTRA_OFFSET_LSB(column == OFF_COLUMN ? OFF_LSB : 0.0),
            .STUCK_CODE(column == STUCK_COLUMN ? STUCK_CODE : -1)
        ) adc (
            .sample(sample),
            .enable(!finished),
            .vin(out),
            .code(codes[column])
        );

        initial begin
            #1;
            for (int value = 1; value < CODES; value++) truth[column * CODES + value] = adc.transition[value];
        end
    end

    // monitors
    real   last_fall;
    int    cycles, steps, late_steps, edge_errors, hold_violations, waits, reset_errors, move_errors;
    int    frames_at_done, valid_at_done, tail;
    bit    done_seen;
    string messages[$];
    int    failures;

    task automatic clear();
        cycles = 0;
        steps = 0;
        late_steps = 0;
        hold_violations = 0;
        move_errors = 0;
        waits = 0;
        frames_at_done = -1;
        valid_at_done = 0;
        tail = 0;
        done_seen = 0;
    endtask

    initial begin
        preset = VPRE;
        rst_n = 1'b0;
        clear_reading();
        finished = 1'b0;
        edge_errors = 0;
        reset_errors = 0;
        clear();

        #(RELEASE_NS - 1) rst_n = 1'b1;

        if (RESTART_NS > 0) begin
            #(RESTART_NS - RELEASE_NS) rst_n = 1'b0;
            clear();
            #1500;
            if (ramp_rst !== 1'b1 || ramp_az !== 1'b1 || ramp_step !== 1'b0 || done !== 1'b0 || error !== 1'b0
                || read_valid !== 1'b0)
                reset_errors++;
            #1500 rst_n = 1'b1;
        end
    end

    // Every control must move at a CLK fall, apart from the asynchronous reset.
    always @(negedge case_clk) last_fall = $realtime;

    always @(ramp_rst or ramp_az or ramp_step or ramp_up) begin
        if (rst_n && $realtime != last_fall) edge_errors++;
    end

    // The bench's own reading of the counts: a level read on the target while the controller is in a
    // search, at the first read that RST and AZ leave valid after the level moved.
    localparam int MAX_FRAMES = 80;

    bit latched_rst, latched_az, latched_step, latched_up;
    bit level_moved, level_up;
    int expected_frames, mismatches;
    int hits_up [COLUMNS];
    int hits_down [COLUMNS];
    int expected_up [MAX_FRAMES * COLUMNS];
    int expected_down [MAX_FRAMES * COLUMNS];

    task automatic clear_reading();
        {latched_rst, latched_az, latched_step, latched_up} = 4'b1100;
        level_moved = 0;
        expected_frames = 0;
        foreach (hits_up[column]) begin
            hits_up[column] = 0;
            hits_down[column] = 0;
        end
    endtask

    always @(negedge rst_n) clear_reading();

    always @(posedge case_clk) begin
        if (rst_n) begin
            if (latched_step && !latched_az && !latched_rst) begin
                level_moved = 1;
                level_up = latched_up;
            end
            {latched_rst, latched_az, latched_step, latched_up} = {ramp_rst, ramp_az, ramp_step, ramp_up};
        end
    end

    always @(negedge case_clk) begin
        if (rst_n) begin
            if (!latched_az && !latched_rst) begin
                if (dut.phase == 3'd4 && level_moved) begin
                    for (int column = 0; column < COLUMNS; column++) begin
                        if (codes[column] == dut.target) begin
                            if (level_up) hits_up[column]++;
                            else hits_down[column]++;
                        end
                    end
                end
                level_moved = 0;
            end
            if (dut.take && expected_frames < MAX_FRAMES) begin
                for (int column = 0; column < COLUMNS; column++) begin
                    expected_up[expected_frames * COLUMNS + column] = hits_up[column];
                    expected_down[expected_frames * COLUMNS + column] = hits_down[column];
                    hits_up[column] = 0;
                    hits_down[column] = 0;
                end
                expected_frames++;
            end
        end
    end

    // steps as the model latches them
    always @(posedge case_clk) begin
        if (rst_n && ramp_step && !ramp_az && !ramp_rst) begin
            steps++;
            if (done) late_steps++;
            // a target's steps need every frame before its own out
            if ((dut.phase == 3'd3 || dut.phase == 3'd4) && tester.frames < dut.target_index) hold_violations++;
        end
    end

    always @(negedge case_clk) begin
        if (rst_n) begin
            if (!done_seen) cycles++;
            if (dut.state == 4'd6) waits++;

            // a search starts with every column that is not stuck below its target
            if (dut.phase == 3'd3 && dut.ending) begin
                for (int column = 0; column < COLUMNS; column++) begin
                    if (column != STUCK_COLUMN && codes[column] >= dut.target) move_errors++;
                end
            end

            if (done && !done_seen) begin
                done_seen = 1;
                frames_at_done = tester.frames;
                valid_at_done = read_valid;
            end
            if (done_seen) tail++;
            if (tail >= TAIL_CYCLES) finished = 1'b1;
            if (EXPECT_ERROR && cycles >= REJECT_CYCLES) finished = 1'b1;
        end
    end

    // expected counts, from each column's curve and the model's steps
    real offset;
    real band;

    function automatic real step_of(input bit up, input real level);
        real slope;
        slope = ALPHA - 1.0 + LEVEL_SLOPE;
        return up ? GAIN + offset + LEAK_V + slope * level : GAIN - offset - LEAK_V - slope * level;
    endfunction

    // levels of one direction that read a code of this width in one pass, least and most
    function automatic int levels_least(input real width, input real step);
        if (width - 2.0 * band <= 0.0) return 0;
        return $rtoi($floor((width - 2.0 * band) / (step + 0.05e-6)));
    endfunction

    function automatic int levels_most(input real width, input real step);
        if (band == 0.0) return $rtoi($ceil(width / (step - 0.05e-6)));
        return $rtoi($floor((width + 2.0 * band) / (step - 0.05e-6))) + 1;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            messages.push_back(what);
        end
    endtask

    int counted_columns;

    task automatic check_counts();
        int flag_errors, count_errors;
        flag_errors = 0;
        count_errors = 0;
        counted_columns = 0;
        for (int column = 0; column < COLUMNS; column++) begin
            bit  run_stuck, target_stuck, column_good;
            real low, high;
            column_good = 1;
            run_stuck = (column == STUCK_COLUMN);
            target_stuck = (column == OFF_COLUMN);

            // calibration steps between the reference codes
            if (tester.stuck[column] != run_stuck) begin
                flag_errors++;
                column_good = 0;
                if (flag_errors <= 3)
                    messages.push_back($sformatf("column %0d calibration stuck %0d", column, tester.stuck[column]));
            end
            if (!run_stuck) begin
                low = truth[column * CODES + REFERENCE_LOW];
                high = truth[column * CODES + REFERENCE_HIGH];
                for (int direction = 1; direction >= 0; direction--) begin
                    real expected, tolerance;
                    int  measured;
                    expected = (high - low) / step_of(direction, (low + high) / 2.0);
                    tolerance = 2.0 + 2.0 * band / step_of(direction, (low + high) / 2.0);
                    measured = direction ? tester.count_up[column] : tester.count_down[column];
                    if (measured < expected - tolerance || measured > expected + tolerance) begin
                        count_errors++;
                        column_good = 0;
                        if (count_errors <= 3)
                            messages.push_back($sformatf("column %0d calibration %s steps %0d, %.1f expected", column,
                                                         direction ? "up" : "down", measured, expected));
                    end
                end
            end

            // levels on each target
            for (int index = 0; index < tester.targets.size(); index++) begin
                int  slot, target, least, most;
                real lower, width;
                slot = (index + 1) * COLUMNS + column;
                target = tester.targets[index];
                if (tester.stuck[slot] != (run_stuck || target_stuck)) begin
                    flag_errors++;
                    column_good = 0;
                    if (flag_errors <= 3)
                        messages.push_back($sformatf("column %0d target %0d stuck %0d", column, target,
                                                     tester.stuck[slot]));
                end
                if (!run_stuck && !target_stuck && target > 0 && target < CODES - 1) begin
                    lower = truth[column * CODES + target];
                    width = truth[column * CODES + target + 1] - lower;
                    for (int direction = 1; direction >= 0; direction--) begin
                        int measured;
                        least = EXCURSIONS / 2 * levels_least(width, step_of(direction, lower));
                        most = EXCURSIONS / 2 * levels_most(width, step_of(direction, lower));
                        measured = direction ? tester.count_up[slot] : tester.count_down[slot];
                        if (measured < least || measured > most) begin
                            count_errors++;
                            column_good = 0;
                            if (count_errors <= 3)
                                messages.push_back($sformatf("column %0d target %0d %s hits %0d outside %0d to %0d",
                                                             column, target, direction ? "up" : "down", measured,
                                                             least, most));
                        end
                    end
                end
            end
            if (column_good && !run_stuck && !target_stuck) counted_columns++;
        end
        check(flag_errors == 0, $sformatf("%0d stuck flags wrong", flag_errors));
        check(count_errors == 0, $sformatf("%0d counts outside their bounds", count_errors));
    endtask

    task automatic write_truth();
        int handle;
        handle = $fopen({NAME, ".truth.txt"}, "w");
        if (handle == 0) $fatal(1, "array_case: cannot write %s.truth.txt", NAME);
        $fdisplay(handle, "# written by bench/array_tb.sv from the behavioural column ADCs");
        $fdisplay(handle, "case %s", NAME);
        $fdisplay(handle, "columns %0d", COLUMNS);
        $fdisplay(handle, "lsb_v %.9e", LSB);
        for (int column = 0; column < COLUMNS; column++) begin
            for (int value = 1; value < CODES; value++) begin
                $fdisplay(handle, "transition %0d %0d %.9e", column, value, truth[column * CODES + value]);
            end
        end
        $fclose(handle);
    endtask

    task automatic report();
        failures = 0;
        offset = OFFSET_V + OFFSET_SLOPE * VPRE + OFFSET_CURVE * VPRE * VPRE;
        band = 5.0 * NOISE_LSB * LSB;

        if (EXPECT_ERROR) begin
            check(finished, "the run did not end");
            check(error === 1'b1, "the list was not rejected");
            check(done === 1'b0, "done rose");
            check(steps == 0, $sformatf("%0d steps taken", steps));
            check(ramp_rst === 1'b1 && ramp_az === 1'b1, "RST or AZ was released");
            check(tester.frames == 0, $sformatf("%0d frames read out", tester.frames));
        end else begin
            check(finished, "the run did not end");
            check(error === 1'b0, "the list was rejected");
            check(frames_at_done == tester.targets.size() + 1,
                  $sformatf("done rose with %0d of %0d frames out", frames_at_done, tester.targets.size() + 1));
            check(tester.frames == tester.targets.size() + 1, $sformatf("%0d frames read out", tester.frames));
            check(valid_at_done == 0, "done rose during a frame");
            check(late_steps == 0, $sformatf("%0d steps after done", late_steps));
            check(move_errors == 0, $sformatf("%0d columns not below the target when a search started", move_errors));
            check(hold_violations == 0, $sformatf("%0d steps while a readout was pending", hold_violations));
            check(!EXPECT_HOLD || waits > 0, "the ramp never held for a readout");
            if (tester.frames == tester.targets.size() + 1) check_counts();

            // every target frame, stuck columns included, against the bench's own reading
            mismatches = 0;
            for (int slot = COLUMNS; slot < tester.frames * COLUMNS && slot < MAX_FRAMES * COLUMNS; slot++) begin
                if (tester.count_up[slot] != expected_up[slot] || tester.count_down[slot] != expected_down[slot])
                    mismatches++;
            end
            check(expected_frames == tester.frames, $sformatf("%0d frames taken, %0d read out", expected_frames,
                                                              tester.frames));
            check(mismatches == 0, $sformatf("%0d column counts differ from the bench's reading", mismatches));
        end
        check(edge_errors == 0, $sformatf("%0d control changes away from a CLK fall", edge_errors));
        check(reset_errors == 0, "outputs not at their reset values during the reset");

        if (WRITE_FILES) begin
            tester.write_readout(NAME, EXCURSIONS, REFERENCE_LOW, REFERENCE_HIGH, cycles);
            write_truth();
        end

        if (EXPECT_ERROR) begin
            $display("case %-18s %s  error %0b, %0d steps, %0d frames", NAME, failures == 0 ? "pass" : "FAIL",
                     error, steps, tester.frames);
        end else begin
            $display("case %-18s %s  %0d targets, %0d cycles, %0d columns counted, %0d cycles held for readout",
                     NAME, failures == 0 ? "pass" : "FAIL", tester.targets.size(), cycles, counted_columns, waits);
        end
        foreach (messages[index]) $display("    %s", messages[index]);
    endtask

endmodule
