// Servo-loop controller of the ramp generator.
// After reset it holds the ramp in preset and auto-zero for HOLD_CYCLES clocks, gives one hold
// cycle, then steps toward the target code and reverses whenever the code passes the target in
// the travel direction. Each reversal ends one excursion, and the levels read on the target code
// are counted until the requested number of excursions is done. Every output is launched from
// the falling edge of clk, and one step is always in flight: a step launched at fall k is read
// at fall k + 2, and a level read while auto-zero was applied is ignored.

`timescale 1ns / 1ps

module ramp_ctrl #(
    parameter int HOLD_CYCLES = 32,
    parameter int REFRESH_CYCLES = 2,
    // one traverse of 0.8 V at a 126.6 uV down step takes 6,320 steps
    parameter int STEP_LIMIT = 6400,
    parameter int HIT_BITS = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [9:0]          code,
    input  logic [9:0]          target,
    input  logic [7:0]          excursions,
    input  logic                refresh,
    output logic                ramp_rst,
    output logic                ramp_az,
    output logic                ramp_step,
    output logic                ramp_up,
    output logic                done,
    output logic                limit_hit,
    output logic [HIT_BITS-1:0] hits
);

    typedef enum logic [2:0] {
        RESET,
        HOLD,
        RUN,
        REFRESH,
        FINISHED
    } state_t;

    localparam int TIMER_BITS = $clog2(HOLD_CYCLES + 1);
    localparam int LIMIT_BITS = $clog2(STEP_LIMIT + 1);

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [LIMIT_BITS-1:0] traverse_steps;
    logic [7:0]            reversals;
    logic                  step_moved;
    logic                  level_fresh;
    logic                  released;

    // what the level read at this fall shows
    logic sample_valid;
    logic fresh_now;
    logic passed;

    assign sample_valid = !ramp_az && !ramp_rst;
    assign fresh_now = level_fresh || step_moved;
    assign passed = ramp_up ? (code > target) : (code < target);

    // The ramp latches its controls at the rise, so the reset hold counts from the first rise after
    // the release. Counting falls alone gave the ramp one cycle less for a release just after a rise.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released <= 1'b0;
        end else begin
            released <= 1'b1;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= RESET;
            timer          <= '0;
            traverse_steps <= '0;
            reversals      <= '0;
            step_moved     <= 1'b0;
            level_fresh    <= 1'b0;
            ramp_rst       <= 1'b1;
            ramp_az        <= 1'b1;
            ramp_step      <= 1'b0;
            ramp_up        <= 1'b1;
            done           <= 1'b0;
            limit_hit      <= 1'b0;
            hits           <= '0;
        end else begin
            // the step launched at the previous fall moves before the next read
            step_moved <= ramp_step;

            // a level that moved but was not read yet stays fresh until a valid read
            if (sample_valid) begin
                level_fresh <= 1'b0;
            end else if (step_moved) begin
                level_fresh <= 1'b1;
            end

            if (state != FINISHED && sample_valid && fresh_now && code == target
                && hits != {HIT_BITS{1'b1}}) begin
                hits <= hits + 1'b1;
            end

            case (state)
                RESET: begin
                    if (!released) begin
                        timer <= '0;
                    end else if (timer == TIMER_BITS'(HOLD_CYCLES - 1)) begin
                        timer    <= '0;
                        ramp_rst <= 1'b0;
                        ramp_az  <= 1'b0;
                        state    <= HOLD;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // The first hold sets the direction from the preset level. After a refresh the
                // direction was already reversed and is kept, since the level has not moved.
                HOLD: begin
                    if (sample_valid) begin
                        if (reversals == 0) begin
                            ramp_up <= (code <= target);
                        end
                        ramp_step      <= 1'b1;
                        traverse_steps <= 1;
                        state          <= RUN;
                    end
                end

                RUN: begin
                    if (sample_valid && passed) begin
                        reversals      <= reversals + 1'b1;
                        traverse_steps <= '0;
                        if (excursions != 0 && reversals + 1'b1 == excursions) begin
                            ramp_step <= 1'b0;
                            done      <= 1'b1;
                            state     <= FINISHED;
                        end else if (refresh) begin
                            ramp_step <= 1'b0;
                            ramp_az   <= 1'b1;
                            ramp_up   <= !ramp_up;
                            timer     <= '0;
                            state     <= REFRESH;
                        end else begin
                            ramp_up        <= !ramp_up;
                            traverse_steps <= 1;
                        end
                    end else if (traverse_steps == LIMIT_BITS'(STEP_LIMIT)) begin
                        ramp_step <= 1'b0;
                        limit_hit <= 1'b1;
                        done      <= 1'b1;
                        state     <= FINISHED;
                    end else begin
                        traverse_steps <= traverse_steps + 1'b1;
                    end
                end

                REFRESH: begin
                    if (timer == TIMER_BITS'(REFRESH_CYCLES - 1)) begin
                        timer   <= '0;
                        ramp_az <= 1'b0;
                        state   <= HOLD;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: begin
                    ramp_step <= 1'b0;
                end
            endcase
        end
    end

endmodule
