// Array controller of the many-column search: one ramp steps for a group of column monitors.
// Once the tester has shifted in a list of target codes, a calibration traverse up and down over the
// span measures every column, and each target in turn gets a move down until every column reads below
// it and then its excursions, each reversed when every active column has passed or BOUND_STEPS steps
// after half of them have. The counts of a target go to the monitors' shadows at its last reversal and
// out on the tester's shift clock while the next target runs. Ramp timing follows ramp_ctrl: controls
// launched at the CLK fall, one step in flight.

`timescale 1ns / 1ps

module ramp_array_ctrl #(
    parameter int COLUMNS = 16,
    parameter int HOLD_CYCLES = 32,
    parameter int REFRESH_CYCLES = 2,
    parameter int STEP_LIMIT = 6400,
    // 8 LSB of column spread and a 4 LSB code at 6.2 steps an LSB (126.6 uV), with margin
    parameter int BOUND_STEPS = 96,
    parameter int REFERENCE_LOW = 32,
    parameter int REFERENCE_HIGH = 992,
    parameter int COUNT_BITS = 13,
    parameter int MAX_TARGETS = 48
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [COLUMNS-1:0][9:0] codes,
    input  logic [COLUMNS-1:0]      column_enable,
    input  logic [7:0]              excursions,
    input  logic                    refresh,

    // tester's shift clock domain
    input  logic                    shift_clk,
    input  logic                    list_load,
    input  logic                    list_in,
    output logic                    read_valid,
    output logic                    read_data,

    output logic                    ramp_rst,
    output logic                    ramp_az,
    output logic                    ramp_step,
    output logic                    ramp_up,
    output logic                    done,
    output logic                    error
);

    localparam int WORD_BITS = 2 * COUNT_BITS + 1;
    localparam int FRAME_BITS = COLUMNS * WORD_BITS;
    localparam int INDEX_BITS = $clog2(FRAME_BITS);
    localparam int TARGET_BITS = $clog2(MAX_TARGETS + 1);
    localparam int TIMER_BITS = $clog2(HOLD_CYCLES + 1);
    localparam int LIMIT_BITS = $clog2(STEP_LIMIT + 1);
    localparam int BOUND_BITS = $clog2(BOUND_STEPS + 1);
    localparam int COLUMN_BITS = $clog2(COLUMNS + 1);

    typedef enum logic [3:0] {
        RESET,
        CHECK,
        REJECTED,
        HOLD,
        RUN,
        REFRESH,
        WAIT_FRAME,
        FINISH,
        FINISHED
    } state_t;

    typedef enum logic [2:0] {
        CAL_MOVE,
        CAL_UP,
        CAL_DOWN,
        MOVE,
        SEARCH,
        LAST
    } phase_t;

    // Shift clock domain: reset, target list, readout. The list is written here before the run
    // and only read in the CLK domain after list_done has come through a two-flop synchroniser;
    // nothing writes it again until reset. Readout uses a toggle handshake: the CLK domain loads the
    // shadows and toggles frame_request, and leaves them alone until frame_ack, toggled here after
    // the last bit and synchronised back, equals it again. So every wide crossing is static while
    // the other side reads it, and only the single-bit toggles are synchronised.

    logic                   shift_reset_meta, shift_rst_n;
    logic [9:0]             list [MAX_TARGETS];
    logic [9:0]             list_word;
    logic [3:0]             list_bits;
    logic [TARGET_BITS-1:0] list_count;
    logic [9:0]             list_last;
    logic                   list_loading, list_done, list_garbled, list_unsorted;
    logic                   request_meta, request_sync, frame_ack, shifting;
    logic [INDEX_BITS-1:0]  frame_index;
    logic [FRAME_BITS-1:0]  frame;

    // asserted with rst_n, released on the shift clock
    always_ff @(posedge shift_clk or negedge rst_n) begin
        if (!rst_n) begin
            shift_reset_meta <= 1'b0;
            shift_rst_n      <= 1'b0;
        end else begin
            shift_reset_meta <= 1'b1;
            shift_rst_n      <= shift_reset_meta;
        end
    end

    // list input, ten bits a code, most significant first
    always_ff @(posedge shift_clk or negedge shift_rst_n) begin
        if (!shift_rst_n) begin
            list_word     <= '0;
            list_last     <= '0;
            list_bits     <= '0;
            list_count    <= '0;
            list_loading  <= 1'b0;
            list_done     <= 1'b0;
            list_garbled  <= 1'b0;
            list_unsorted <= 1'b0;
        end else if (!list_done) begin
            list_loading <= list_load;
            if (list_load) begin
                list_word <= {list_word[8:0], list_in};
                if (list_bits == 4'd9) begin
                    list_bits <= '0;
                    list_last <= {list_word[8:0], list_in};
                    if (list_count != 0 && {list_word[8:0], list_in} <= list_last) begin
                        list_unsorted <= 1'b1;
                    end
                    if (list_count == TARGET_BITS'(MAX_TARGETS)) begin
                        list_garbled <= 1'b1;
                    end else begin
                        list_count <= list_count + 1'b1;
                    end
                end else begin
                    list_bits <= list_bits + 1'b1;
                end
            end else if (list_loading) begin
                list_done <= 1'b1;
                if (list_bits != 0) list_garbled <= 1'b1;
            end
        end
    end

    always_ff @(posedge shift_clk) begin
        if (shift_rst_n && !list_done && list_load && list_bits == 4'd9
            && list_count != TARGET_BITS'(MAX_TARGETS)) begin
            list[list_count] <= {list_word[8:0], list_in};
        end
    end

    // readout, column 0 first, each column stuck flag then the up and down counts
    logic frame_request;

    always_ff @(posedge shift_clk or negedge shift_rst_n) begin
        if (!shift_rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            frame_ack    <= 1'b0;
            shifting     <= 1'b0;
            frame_index  <= '0;
            read_valid   <= 1'b0;
            read_data    <= 1'b0;
        end else begin
            request_meta <= frame_request;
            request_sync <= request_meta;
            if (!shifting) begin
                if (request_sync != frame_ack) begin
                    shifting    <= 1'b1;
                    frame_index <= '0;
                    read_valid  <= 1'b1;
                    read_data   <= frame[FRAME_BITS-1];
                end
            end else if (frame_index == INDEX_BITS'(FRAME_BITS - 1)) begin
                shifting   <= 1'b0;
                read_valid <= 1'b0;
                read_data  <= 1'b0;
                frame_ack  <= request_sync;
            end else begin
                frame_index <= frame_index + 1'b1;
                read_data   <= frame[FRAME_BITS - 2 - frame_index];
            end
        end
    end

    // CLK domain

    state_t                 state;
    phase_t                 phase;
    logic [TIMER_BITS-1:0]  timer;
    logic [LIMIT_BITS-1:0]  traverse_steps;
    logic [BOUND_BITS-1:0]  bound_steps;
    logic [7:0]             reversals;
    logic [TARGET_BITS-1:0] target_index;
    logic                   step_moved, moved_up;
    logic                   level_fresh, level_up;
    logic                   released;
    logic                   list_meta, list_ready;
    logic                   ack_meta, ack_sync;
    logic                   refresh_pending;

    // what the level read at this fall shows
    logic                   sample_valid, fresh_now, fresh_up;
    logic [9:0]             target;
    logic [COLUMNS-1:0]     active, ready;
    logic [COLUMN_BITS-1:0] active_count, ready_count;
    logic                   all_ready, half_ready, frame_free;
    logic                   deciding, at_limit, bound_end, ending, last_excursion, needs_frame;
    logic                   restart, mark_run, mark_target, take;

    assign sample_valid = !ramp_az && !ramp_rst;
    assign fresh_now = level_fresh || step_moved;
    assign fresh_up = step_moved ? moved_up : level_up;
    assign target = (phase == CAL_MOVE) ? 10'(REFERENCE_LOW) : list[target_index];
    assign frame_free = (frame_request == ack_sync);

    assign active_count = COLUMN_BITS'($countones(active));
    assign ready_count = COLUMN_BITS'($countones(active & ready));

    assign all_ready = (ready_count == active_count);
    assign half_ready = ({ready_count, 1'b0} >= {1'b0, active_count});

    // decisions on this read
    assign deciding = sample_valid && (state == HOLD || state == RUN);
    assign at_limit = (state == RUN) && (traverse_steps == LIMIT_BITS'(STEP_LIMIT));
    assign bound_end = (phase == SEARCH) && half_ready && (bound_steps == BOUND_BITS'(BOUND_STEPS));
    assign ending = deciding && (all_ready || at_limit || bound_end);
    assign last_excursion = (reversals + 1'b1 == excursions);
    assign needs_frame = (phase == CAL_DOWN) || (phase == SEARCH && last_excursion);

    assign restart = ending && (phase == SEARCH);
    assign mark_run = ending && !all_ready && (phase != SEARCH);
    assign mark_target = ending && !all_ready && (phase == SEARCH);
    assign take = (ending && needs_frame && frame_free) || (state == WAIT_FRAME && frame_free);

    // column monitors
    logic [COLUMNS-1:0][WORD_BITS-1:0] shadows;

    for (genvar column = 0; column < COLUMNS; column++) begin : monitor
        column_monitor #(
            .REFERENCE_LOW(REFERENCE_LOW),
            .REFERENCE_HIGH(REFERENCE_HIGH),
            .COUNT_BITS(COUNT_BITS)
        ) column_monitor (
            .clk(clk),
            .rst_n(rst_n),
            .code(codes[column]),
            .enable(column_enable[column]),
            .read(sample_valid),
            .fresh(fresh_now),
            .fresh_up(fresh_up),
            .ramp_up(ramp_up),
            .moving(phase == CAL_MOVE || phase == MOVE),
            .calibrate_up(phase == CAL_UP),
            .calibrate_down(phase == CAL_DOWN),
            .search(phase == SEARCH),
            .target(target),
            .restart(restart),
            .mark_run(mark_run),
            .mark_target(mark_target),
            .take(take),
            .active(active[column]),
            .ready(ready[column]),
            .shadow(shadows[column])
        );

        assign frame[FRAME_BITS - 1 - column * WORD_BITS -: WORD_BITS] = shadows[column];
    end

    // The ramp latches its controls at the rise, so the reset hold counts from the first rise after
    // the release, as in ramp_ctrl.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released <= 1'b0;
        end else begin
            released <= 1'b1;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= RESET;
            phase           <= CAL_MOVE;
            timer           <= '0;
            traverse_steps  <= '0;
            bound_steps     <= '0;
            reversals       <= '0;
            target_index    <= '0;
            step_moved      <= 1'b0;
            moved_up        <= 1'b1;
            level_fresh     <= 1'b0;
            level_up        <= 1'b1;
            list_meta       <= 1'b0;
            list_ready      <= 1'b0;
            ack_meta        <= 1'b0;
            ack_sync        <= 1'b0;
            frame_request   <= 1'b0;
            refresh_pending <= 1'b0;
            ramp_rst        <= 1'b1;
            ramp_az         <= 1'b1;
            ramp_step       <= 1'b0;
            ramp_up         <= 1'b1;
            done            <= 1'b0;
            error           <= 1'b0;
        end else begin
            // handshakes from the shift clock domain
            list_meta  <= list_done;
            list_ready <= list_meta;
            ack_meta   <= frame_ack;
            ack_sync   <= ack_meta;

            // the step launched at the previous fall moves before the next read
            step_moved <= ramp_step;
            moved_up   <= ramp_up;
            if (sample_valid) begin
                level_fresh <= 1'b0;
            end else if (step_moved) begin
                level_fresh <= 1'b1;
                level_up    <= moved_up;
            end

            if (take) frame_request <= !frame_request;

            case (state)
                RESET: begin
                    if (!released) begin
                        timer <= '0;
                    end else if (timer != TIMER_BITS'(HOLD_CYCLES - 1)) begin
                        timer <= timer + 1'b1;
                    end else if (list_ready) begin
                        state <= CHECK;
                    end
                end

                // The loader compared each code with the one before it, so the list has one read
                // port, the target's.
                CHECK: begin
                    if (list_garbled || list_unsorted || list_count == 0 || excursions == 0 || excursions[0]) begin
                        error <= 1'b1;
                        state <= REJECTED;
                    end else begin
                        ramp_rst <= 1'b0;
                        ramp_az  <= 1'b0;
                        state    <= HOLD;
                    end
                end

                HOLD, RUN: begin
                    if (ending) begin
                        traverse_steps <= 1;
                        bound_steps    <= '0;
                        ramp_step      <= 1'b1;
                        state          <= RUN;

                        case (phase)
                            CAL_MOVE: begin
                                ramp_up <= 1'b1;
                                phase   <= CAL_UP;
                            end
                            MOVE: begin
                                ramp_up <= 1'b1;
                                phase   <= SEARCH;
                            end
                            default: begin
                                ramp_up <= !ramp_up;
                                if (phase == CAL_UP) begin
                                    phase <= CAL_DOWN;
                                end else if (phase == CAL_DOWN) begin
                                    phase <= MOVE;
                                end else if (!last_excursion) begin
                                    reversals <= reversals + 1'b1;
                                end else begin
                                    reversals <= '0;
                                    if (target_index + 1'b1 == list_count) begin
                                        phase <= LAST;
                                    end else begin
                                        target_index <= target_index + 1'b1;
                                        phase        <= MOVE;
                                    end
                                end

                                // the ramp holds until the previous frame is out
                                if (needs_frame && phase == SEARCH && target_index + 1'b1 == list_count) begin
                                    ramp_step <= 1'b0;
                                    if (frame_free) begin
                                        state <= FINISH;
                                    end else begin
                                        state <= WAIT_FRAME;
                                    end
                                end else if (needs_frame && !frame_free) begin
                                    ramp_step       <= 1'b0;
                                    refresh_pending <= refresh;
                                    state           <= WAIT_FRAME;
                                end else if (refresh) begin
                                    ramp_step <= 1'b0;
                                    ramp_az   <= 1'b1;
                                    timer     <= '0;
                                    state     <= REFRESH;
                                end
                            end
                        endcase
                    end else if (deciding) begin
                        // a move runs down, the other traverses keep their direction
                        if (phase == CAL_MOVE || phase == MOVE) ramp_up <= 1'b0;
                        if (phase == SEARCH && half_ready) bound_steps <= bound_steps + 1'b1;
                        traverse_steps <= (state == HOLD) ? LIMIT_BITS'(1) : traverse_steps + 1'b1;
                        ramp_step      <= 1'b1;
                        state          <= RUN;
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

                WAIT_FRAME: begin
                    if (frame_free) begin
                        if (phase == LAST) begin
                            state <= FINISH;
                        end else if (refresh_pending) begin
                            refresh_pending <= 1'b0;
                            ramp_az         <= 1'b1;
                            timer           <= '0;
                            state           <= REFRESH;
                        end else begin
                            state <= HOLD;
                        end
                    end
                end

                FINISH: begin
                    if (frame_free) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end
                end

                default: begin
                    ramp_step <= 1'b0;
                end
            endcase
        end
    end

endmodule
