// Monitor of one column in the many-column search.
// It reads its column's code at every CLK fall the controller marks valid. On the calibration
// traverses it counts the steps between its first reads of the two reference codes, and in a
// search it counts the levels read on the target code, once per level, by the direction of the
// step that made the level. It tells the controller whether it is ready to end the current
// traverse (passed, or below the target in a move) and keeps its own stuck flags.

`timescale 1ns / 1ps

module column_monitor #(
    parameter int REFERENCE_LOW = 32,
    parameter int REFERENCE_HIGH = 992,
    parameter int COUNT_BITS = 13
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [9:0]            code,
    input  logic                  enable,

    // from the array controller, valid at this fall
    input  logic                  read,
    input  logic                  fresh,
    input  logic                  fresh_up,
    input  logic                  ramp_up,
    input  logic                  moving,
    input  logic                  calibrate_up,
    input  logic                  calibrate_down,
    input  logic                  search,
    input  logic [9:0]            target,
    input  logic                  restart,
    input  logic                  mark_run,
    input  logic                  mark_target,
    input  logic                  take,

    output logic                  active,
    output logic                  ready,
    output logic [2*COUNT_BITS:0] shadow
);

    localparam logic [COUNT_BITS-1:0] FULL = {COUNT_BITS{1'b1}};

    logic [COUNT_BITS-1:0] count_up, count_down;
    logic                  run_stuck, target_stuck;
    logic                  passed_before;
    logic                  low_seen_up, high_seen_up, high_seen_down, low_seen_down;

    // what this read shows
    logic passing, passed_now, below;
    logic add_up, add_down;
    logic [COUNT_BITS-1:0] next_up, next_down;
    logic                  next_run_stuck, next_target_stuck;

    assign passing = ramp_up ? (code > target) : (code < target);
    assign below = (code < target);

    always_comb begin
        passed_now = 1'b0;
        if (calibrate_up) begin
            passed_now = high_seen_up || (read && code >= 10'(REFERENCE_HIGH));
        end else if (calibrate_down) begin
            passed_now = low_seen_down || (read && code < 10'(REFERENCE_LOW));
        end else if (search) begin
            passed_now = passed_before || (read && passing);
        end
    end

    assign active = enable && !run_stuck && !target_stuck;
    assign ready = moving ? (read && below) : passed_now;

    // counts this read adds
    always_comb begin
        add_up = 1'b0;
        add_down = 1'b0;
        if (read && fresh) begin
            if (calibrate_up) begin
                add_up = low_seen_up && !high_seen_up;
            end else if (calibrate_down) begin
                add_down = high_seen_down && !low_seen_down;
            end else if (search && code == target) begin
                add_up = fresh_up;
                add_down = !fresh_up;
            end
        end
        next_up = (add_up && count_up != FULL) ? count_up + 1'b1 : count_up;
        next_down = (add_down && count_down != FULL) ? count_down + 1'b1 : count_down;
        next_run_stuck = run_stuck || (mark_run && active && !ready);
        next_target_stuck = target_stuck || (mark_target && active && !ready);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_up       <= '0;
            count_down     <= '0;
            run_stuck      <= 1'b0;
            target_stuck   <= 1'b0;
            passed_before  <= 1'b0;
            low_seen_up    <= 1'b0;
            high_seen_up   <= 1'b0;
            high_seen_down <= 1'b0;
            low_seen_down  <= 1'b0;
            shadow         <= '0;
        end else begin
            // reference codes, first reads in each direction
            if (read && calibrate_up) begin
                if (code >= 10'(REFERENCE_LOW)) low_seen_up <= 1'b1;
                if (code >= 10'(REFERENCE_HIGH)) high_seen_up <= 1'b1;
            end
            if (read && calibrate_down) begin
                if (code < 10'(REFERENCE_HIGH)) high_seen_down <= 1'b1;
                if (code < 10'(REFERENCE_LOW)) low_seen_down <= 1'b1;
            end

            if (restart) begin
                passed_before <= 1'b0;
            end else if (search && read && passing) begin
                passed_before <= 1'b1;
            end

            run_stuck <= next_run_stuck;

            // The shadow takes this read's count as well, since the last reversal is decided on it.
            // A disabled column reads out as stuck, since nothing waited for it.
            if (take) begin
                shadow       <= {!enable || next_run_stuck || next_target_stuck, next_up, next_down};
                count_up     <= '0;
                count_down   <= '0;
                target_stuck <= 1'b0;
            end else begin
                count_up     <= next_up;
                count_down   <= next_down;
                target_stuck <= next_target_stuck;
            end
        end
    end

endmodule
