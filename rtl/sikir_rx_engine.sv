// Receive training engine, shared by all lanes and stepped from lane to lane.
// It serves one lane at a time: it takes that lane's words, drives its codes
// through the lanes' write port and writes the results back into the lane.
// Offset calibration searches the preamplifier's coarse code on both StrongARMs,
// then trim A on the even bits and trim B on the odd bits, in turn on one count
// path. The deskew sweep visits all 128 codes with a reseeded PRBS7 checker and
// finds the eye on the fly. The margin scan sweeps one lane's deskew code against
// a signed offset added to both trims, one row at a time, and hands each row out
// until software asks for the next. A lane's time-out counts only while it is
// served; a lane that runs out is flagged and the engine moves on. In traffic the
// engine also visits the lanes in turn, one a cycle, and works out each lane's
// two probe codes and whether its next window ends in a jump.
module sikir_rx_engine #(
    parameter int LANES = 16
) (
    input  logic                 clock,
    input  logic                 reset_n,

    // words of every lane from the FIFOs, bit 0 first in time
    input  logic [16*LANES-1:0]  raw_word,
    input  logic [LANES-1:0]     raw_valid,

    // sequencer
    input  logic [1:0]           command,
    input  logic                 command_strobe,
    input  logic                 stop,
    input  logic [LANES-1:0]     lanes,

    // settings
    input  logic [23:0]          timeout,
    input  logic [7:0]           cal_settle,
    input  logic [7:0]           cal_words,
    input  logic [5:0]           mid_limit,
    input  logic [5:0]           gap_limit,
    input  logic [7:0]           sweep_settle,
    input  logic [7:0]           sweep_words,
    input  logic [3:0]           width_tolerance,
    input  logic [6:0]           min_width,

    // margin scan
    input  logic [3:0]           scan_lane,
    input  logic [5:0]           scan_first,
    input  logic [5:0]           scan_last,
    input  logic [4:0]           scan_step,
    input  logic                 scan_next,
    input  logic                 scan_stop,
    input  logic [7*LANES-1:0]   lane_code,
    input  logic [6*LANES-1:0]   lane_trim_a,
    input  logic [6*LANES-1:0]   lane_trim_b,

    // re-centring
    input  logic [7*LANES-1:0]   lane_distance_low,
    input  logic [7*LANES-1:0]   lane_distance_high,
    input  logic [7*LANES-1:0]   lane_spacing,
    input  logic [LANES-1:0]     lane_moving_up,
    input  logic [LANES-1:0]     lane_moving_down,
    input  logic [6:0]           end_margin,
    input  logic signed [8:0]    end_high,

    // state
    output logic                 busy,
    output logic                 not_idle,

    // write port into the served lane
    output logic [3:0]           served,
    output logic                 write_coarse,
    output logic                 write_trims,
    output logic                 write_code,
    output logic                 write_eye,
    output logic                 write_cal_flags,
    output logic                 write_sweep_flags,
    output logic                 write_timeout,
    output logic [4:0]           coarse_value,
    output logic [5:0]           trim_a_value,
    output logic [5:0]           trim_b_value,
    output logic [6:0]           code_value,
    output logic [6:0]           distance_low,
    output logic [6:0]           distance_high,
    output logic [6:0]           spacing,
    output logic                 flag_not_idle,
    output logic                 flag_range_coarse,
    output logic                 flag_range_a,
    output logic                 flag_range_b,
    output logic                 flag_sweep_fail,
    output logic                 flag_no_inverted,

    // one scan row
    output logic [31:0]          scan_row,
    output logic [31:0]          scan_edges,

    // the visited lane's probe codes and jump
    output logic [3:0]           visit,
    output logic [6:0]           probe_low,
    output logic [6:0]           probe_high,
    output logic                 jump,
    output logic [6:0]           jump_code
);
    localparam logic [1:0] COMMAND_CAL = 2'd1;
    localparam logic [1:0] COMMAND_SWEEP = 2'd2;
    localparam logic [1:0] COMMAND_SCAN = 2'd3;

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] PICK = 4'd1;
    localparam logic [3:0] SETTLE = 4'd2;
    localparam logic [3:0] SEED = 4'd3;
    localparam logic [3:0] COUNT = 4'd4;
    localparam logic [3:0] CAL_END = 4'd5;
    localparam logic [3:0] CAL_NEXT = 4'd6;
    localparam logic [3:0] FINE_START = 4'd7;
    localparam logic [3:0] CAL_DONE = 4'd8;
    localparam logic [3:0] FINISH = 4'd9;
    localparam logic [3:0] SWEEP_DONE = 4'd10;
    localparam logic [3:0] ROW_START = 4'd11;
    localparam logic [3:0] ROW_READY = 4'd12;
    localparam logic [3:0] RESTORE = 4'd13;

    // offset search phases: coarse code, then both trims; a middle between two codes
    // counts both again
    localparam logic [2:0] PHASE_COARSE = 3'd0;
    localparam logic [2:0] PHASE_COARSE_TIE_LOW = 3'd1;
    localparam logic [2:0] PHASE_COARSE_TIE_HIGH = 3'd2;
    localparam logic [2:0] PHASE_FINE = 3'd3;
    localparam logic [2:0] PHASE_FINE_TIE_LOW = 3'd4;
    localparam logic [2:0] PHASE_FINE_TIE_HIGH = 3'd5;

    logic [3:0]  state;
    logic [1:0]  mode;
    logic [4:0]  lane;
    logic [24:0] timer;

    function automatic logic [4:0] ones16(input logic [15:0] value);
        logic [4:0] total;
        total = '0;
        for (int index = 0; index < 16; index++)
            total = total + {4'd0, value[index]};
        return total;
    endfunction

    function automatic logic [5:0] sign_magnitude(input logic signed [5:0] value);
        return value < 0 ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
    endfunction

    function automatic logic signed [6:0] from_sign_magnitude(input logic [5:0] value);
        return value[5] ? -7'($unsigned(value[4:0])) : 7'($unsigned(value[4:0]));
    endfunction

    // the served lane's word
    logic [15:0] word;
    logic        valid;
    assign served = lane[3:0];
    assign word = raw_word[16*served +: 16];
    assign valid = raw_valid[served];

    // own checker, reseeded from the served lane's words
    logic [14:0] history, next_history;
    logic [15:0] error_bits;

    sikir_prbs_checker sweep_checker (
        .word(word),
        .history(history),
        .long_pattern(1'b0),
        .errors(error_bits),
        .next_history(next_history)
    );

    // counters shared by all lanes
    logic [7:0]  settle_count;
    logic [7:0]  count_words;
    logic [15:0] error_total;
    logic [15:0] ones_total;
    logic        seed_good;
    logic [15:0] errors_now, ones_now;
    logic        last_word;
    logic [7:0]  settle_limit;

    assign errors_now = error_total + {11'd0, ones16(error_bits)};
    assign ones_now = ones_total + {11'd0, ones16(word)};
    assign settle_limit = mode == COMMAND_CAL ? cal_settle : sweep_settle;
    assign last_word = count_words + 8'd1 >= (mode == COMMAND_CAL ? cal_words : sweep_words);

    // offset search on one count path: the coarse code on both StrongARMs, then trim A,
    // then trim B, whose search keeps trim A's result
    logic signed [5:0] search_code;
    logic [2:0]  cal_phase;
    logic        second;        // trim B's search
    logic signed [5:0] kept_a;
    logic        kept_range_a;
    logic        coarse_phase, tie_low, tie_high;
    logic [11:0] decisions;
    logic        search_start, search_new_code, search_count, search_finish;
    logic [4:0]  ones_a, ones_b;
    logic [5:0]  result;
    logic        tie, search_not_idle, range;

    assign decisions = {1'b0, cal_words, 3'b000};
    assign coarse_phase = cal_phase < PHASE_FINE;
    assign tie_low = cal_phase == PHASE_COARSE_TIE_LOW || cal_phase == PHASE_FINE_TIE_LOW;
    assign tie_high = cal_phase == PHASE_COARSE_TIE_HIGH || cal_phase == PHASE_FINE_TIE_HIGH;

    logic calibrating;
    assign calibrating = mode == COMMAND_CAL;
    assign search_start = calibrating && (state == FINE_START || state == PICK && lanes[served] && lane < 5'(LANES));
    assign search_new_code = calibrating && state == SETTLE && valid && settle_count + 8'd1 >= settle_limit;
    assign search_count = calibrating && state == COUNT && valid;
    assign search_finish = calibrating && state == CAL_END && valid;

    assign ones_a = ones16(word & 16'h5555);
    assign ones_b = ones16(word & 16'hAAAA);

    sikir_trim_search trim_search (
        .clock(clock),
        .reset_n(reset_n),
        .start(search_start),
        .stop(stop),
        .new_code(search_new_code),
        .count(search_count),
        .last_word(last_word),
        .finish(search_finish),
        .tie_low(tie_low),
        .tie_high(tie_high),
        .pair(coarse_phase),
        .word_ones(second ? ones_b : ones_a),
        .word_ones_pair(ones_b),
        .code(search_code),
        .decisions(decisions),
        .mid_limit(mid_limit),
        .gap_limit(gap_limit),
        .result(result),
        .tie(tie),
        .not_idle(search_not_idle),
        .range(range)
    );

    // sweep and scan
    logic [6:0]  sweep_code;
    logic        sweeping;
    logic        code_pass, code_inverted;
    logic        finder_found, finder_spacing_found;
    logic [6:0]  finder_low, finder_high, finder_spacing;
    logic [6:0]  centre;

    // a window must hold PRBS7's share of ones; a constant stream errs on every bit
    // too, so an inverted eye must also hold it
    assign code_pass = seed_good && errors_now == 16'd0 && ones_now >= {8'd0, sweep_words} * 16'd6;
    assign code_inverted = errors_now >= {4'd0, sweep_words, 4'd0} - {8'd0, sweep_words}
                           && ones_now >= {8'd0, sweep_words} * 16'd6
                           && ones_now <= {8'd0, sweep_words} * 16'd10;
    assign sweeping = mode == COMMAND_SWEEP || mode == COMMAND_SCAN;

    // scan state
    logic signed [6:0] offset;
    logic [6:0]  saved_code;
    logic signed [6:0] saved_a, saved_b;
    logic signed [6:0] applied_a, applied_b;
    logic        clipped, row_ready, scan_running, scan_done;
    logic signed [7:0] next_offset;

    function automatic logic signed [6:0] saturated(input logic signed [6:0] kept, input logic signed [6:0] added);
        logic signed [7:0] sum;
        sum = 8'(kept) + 8'(added);
        return sum > 8'sd31 ? 7'sd31 : sum < -8'sd31 ? -7'sd31 : 7'(sum);
    endfunction

    assign applied_a = saturated(saved_a, offset);
    assign applied_b = saturated(saved_b, offset);
    assign next_offset = 8'(offset) + 8'($unsigned(scan_step == 5'd0 ? 5'd1 : scan_step));

    sikir_run_finder finder (
        .clock(clock),
        .reset_n(reset_n),
        .clear(state == PICK || state == ROW_START),
        .step(sweeping && state == COUNT && valid && last_word),
        .code(sweep_code),
        .pass(code_pass),
        .inverted(code_inverted),
        .finish(state == FINISH),
        .nearest(mode == COMMAND_SCAN),
        .target(saved_code),
        .tolerance(width_tolerance),
        .min_width(min_width),
        .found(finder_found),
        .low(finder_low),
        .high(finder_high),
        .spacing_found(finder_spacing_found),
        .spacing(finder_spacing)
    );

    assign centre = 7'(({1'b0, finder_low} + {1'b0, finder_high}) >> 1);

    // write port
    logic serving;
    assign serving = state != IDLE && state != PICK;

    // a search's result once it has ended, ties included
    logic signed [5:0] coarse_now, search_now, trim_a_now, trim_b_now;
    logic              kept;
    assign kept = state == FINE_START || state == CAL_DONE;
    assign search_now = (cal_phase == PHASE_COARSE || cal_phase == PHASE_FINE) && !kept ? search_code
                      : result + 6'(tie_high && tie);
    assign coarse_now = search_now;
    assign trim_a_now = mode == COMMAND_SCAN ? 6'(state == RESTORE ? saved_a : applied_a)
                      : coarse_phase ? 6'sd0
                      : second ? kept_a : search_now;
    assign trim_b_now = mode == COMMAND_SCAN ? 6'(state == RESTORE ? saved_b : applied_b)
                      : coarse_phase || !second ? 6'sd0 : search_now;

    assign coarse_value = {coarse_now < 0, 4'(coarse_now < 0 ? -coarse_now : coarse_now)};
    assign trim_a_value = sign_magnitude(trim_a_now);
    assign trim_b_value = sign_magnitude(trim_b_now);

    assign write_coarse = calibrating && serving && coarse_phase;
    assign write_trims = calibrating && serving
                         || mode == COMMAND_SCAN && (state == ROW_START || state == RESTORE);
    assign write_code = sweeping && (state == SETTLE || state == SWEEP_DONE && finder_found || state == RESTORE);
    assign code_value = state == SWEEP_DONE ? centre : state == RESTORE ? saved_code : sweep_code;
    assign write_eye = mode == COMMAND_SWEEP && state == SWEEP_DONE && finder_found;
    assign distance_low = centre - finder_low;
    assign distance_high = finder_high - centre;
    assign spacing = finder_spacing_found ? finder_spacing : 7'd0;
    assign write_sweep_flags = mode == COMMAND_SWEEP && state == SWEEP_DONE;
    assign flag_sweep_fail = !finder_found;
    assign flag_no_inverted = !finder_spacing_found;
    assign write_cal_flags = calibrating && state == CAL_DONE;
    assign flag_not_idle = search_not_idle;
    assign flag_range_coarse = coarse_phase && range;
    assign flag_range_a = !coarse_phase && (second ? kept_range_a : range);
    assign flag_range_b = !coarse_phase && second && range;

    // a lane's time-out counts only while it is served; a scan waits for software
    logic timed_out;
    assign timed_out = serving && mode != COMMAND_SCAN && timer >= {1'b0, timeout};
    assign write_timeout = timed_out;
    assign busy = state != IDLE;

    // scan row registers
    logic [7:0] row_width;
    assign row_width = {1'b0, finder_high} - {1'b0, finder_low} + 8'd1;
    assign scan_row = {9'd0, scan_done, scan_running, row_ready, !finder_found, clipped,
                       trim_b_value, trim_a_value, 6'(offset)};
    assign scan_edges = {1'b0, row_width[7] ? 7'd127 : row_width[6:0], 1'b0, saved_code,
                         1'b0, finder_high, 1'b0, finder_low};

    // Re-centring. The inputs of a lane change only when it steps, at the end of a
    // window, and the next window is a PERIOD away, so a visit every LANES cycles
    // keeps every lane's values current. The probes sit one code inside the stored
    // edges, which the sweep measured before the offset search at the trained phase
    // moved the trims; a probe beyond the range is made at the end code. A lane jumps by twice the spacing, one UI of codes, only toward the
    // end it has been stepping to, so that a range shorter than one UI plus an eye
    // cannot bounce it back, and only if the new code stays in range.
    logic signed [8:0] visit_code, low_edge, high_edge, jump_step, margin;
    logic              moving_up, moving_down, jump_down, jump_up;

    assign visit_code = $signed({2'b00, lane_code[7*visit +: 7]});
    assign low_edge = visit_code - $signed({2'b00, lane_distance_low[7*visit +: 7]});
    assign high_edge = visit_code + $signed({2'b00, lane_distance_high[7*visit +: 7]});
    assign jump_step = $signed({1'b0, lane_spacing[7*visit +: 7], 1'b0});
    assign margin = $signed({2'b00, end_margin});
    assign moving_up = lane_moving_up[visit];
    assign moving_down = lane_moving_down[visit];

    logic signed [8:0] low_probe, high_probe;
    assign low_probe = low_edge + 9'sd1;
    assign high_probe = high_edge - 9'sd1;
    assign probe_low = low_probe < 9'sd0 ? 7'd0 : low_probe[6:0];
    assign probe_high = high_probe > 9'sd127 ? 7'd127 : high_probe[6:0];
    assign jump_down = jump_step != 9'sd0 && moving_down && low_edge < margin && visit_code + jump_step <= end_high;
    assign jump_up = jump_step != 9'sd0 && moving_up && high_edge > end_high && visit_code - jump_step >= margin;
    assign jump = jump_down || jump_up;
    assign jump_code = jump_down ? 7'(visit_code + jump_step) : 7'(visit_code - jump_step);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            visit <= '0;
        else
            visit <= visit == 4'(LANES - 1) ? '0 : visit + 4'd1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            mode <= '0;
            lane <= '0;
            timer <= '0;
            history <= '0;
            settle_count <= '0;
            count_words <= '0;
            error_total <= '0;
            ones_total <= '0;
            seed_good <= 1'b0;
            search_code <= '0;
            cal_phase <= PHASE_COARSE;
            second <= 1'b0;
            kept_a <= '0;
            kept_range_a <= 1'b0;
            sweep_code <= '0;
            not_idle <= 1'b0;
            offset <= '0;
            saved_code <= '0;
            saved_a <= '0;
            saved_b <= '0;
            clipped <= 1'b0;
            row_ready <= 1'b0;
            scan_running <= 1'b0;
            scan_done <= 1'b0;
        end else begin
            if (valid)
                history <= next_history;
            timer <= serving ? timer + 25'd1 : '0;

            if (stop) begin
                state <= IDLE;
                row_ready <= 1'b0;
                scan_running <= 1'b0;
            end else if (command_strobe) begin
                mode <= command;
                lane <= '0;
                not_idle <= 1'b0;
                state <= PICK;
                if (command == COMMAND_SCAN) begin
                    lane <= {1'b0, scan_lane};
                    saved_code <= lane_code[7*scan_lane +: 7];
                    saved_a <= from_sign_magnitude(lane_trim_a[6*scan_lane +: 6]);
                    saved_b <= from_sign_magnitude(lane_trim_b[6*scan_lane +: 6]);
                    offset <= 7'($signed(scan_first));
                    scan_running <= 1'b1;
                    scan_done <= 1'b0;
                    state <= ROW_START;
                end
            end else if (timed_out) begin
                lane <= lane + 5'd1;
                state <= PICK;
            end else if (mode == COMMAND_SCAN && scan_stop && state != IDLE)
                state <= RESTORE;
            else
                case (state)
                    PICK:
                        if (lane >= 5'(LANES))
                            state <= IDLE;
                        else if (!lanes[served])
                            lane <= lane + 5'd1;
                        else begin
                            settle_count <= '0;
                            state <= SETTLE;
                            cal_phase <= PHASE_COARSE;
                            second <= 1'b0;
                            search_code <= -6'sd15;
                            sweep_code <= '0;
                        end

                    SETTLE:
                        if (valid) begin
                            if (settle_count + 8'd1 >= settle_limit) begin
                                state <= calibrating ? COUNT : SEED;
                                count_words <= '0;
                            end else
                                settle_count <= settle_count + 8'd1;
                        end

                    SEED:
                        if (valid) begin
                            // a zero seed is never PRBS7
                            seed_good <= word[15:9] != 7'd0;
                            error_total <= '0;
                            ones_total <= '0;
                            count_words <= '0;
                            state <= COUNT;
                        end

                    COUNT:
                        if (valid) begin
                            error_total <= errors_now;
                            ones_total <= ones_now;
                            if (!last_word)
                                count_words <= count_words + 8'd1;
                            else if (calibrating) begin
                                settle_count <= '0;
                                state <= SETTLE;
                                case (cal_phase)
                                    PHASE_COARSE, PHASE_FINE:
                                        if (search_code == (cal_phase == PHASE_COARSE ? 6'sd15 : 6'sd31))
                                            state <= CAL_END;
                                        else
                                            search_code <= search_code + 6'sd1;
                                    PHASE_COARSE_TIE_HIGH: state <= FINE_START;
                                    PHASE_FINE_TIE_HIGH: state <= second ? CAL_DONE : FINE_START;
                                    default: cal_phase <= cal_phase + 3'd1;
                                endcase
                            end else begin
                                settle_count <= '0;
                                if (sweep_code == 7'd127)
                                    state <= FINISH;
                                else begin
                                    sweep_code <= sweep_code + 7'd1;
                                    state <= SETTLE;
                                end
                            end
                        end

                    CAL_END:
                        if (valid)
                            state <= CAL_NEXT;

                    // after a search: tie, next search or done
                    CAL_NEXT: begin
                        settle_count <= '0;
                        state <= SETTLE;
                        if (coarse_phase) begin
                            if (search_not_idle || range)
                                state <= CAL_DONE;
                            else if (tie)
                                cal_phase <= PHASE_COARSE_TIE_LOW;
                            else
                                state <= FINE_START;
                        end else if (tie)
                            cal_phase <= PHASE_FINE_TIE_LOW;
                        else if (second || search_not_idle)
                            state <= CAL_DONE;
                        else
                            state <= FINE_START;
                    end

                    // the coarse code is kept and trim A searched, then trim A is kept
                    // and trim B searched
                    FINE_START: begin
                        if (!coarse_phase) begin
                            second <= 1'b1;
                            kept_a <= result;
                            kept_range_a <= range;
                        end
                        cal_phase <= PHASE_FINE;
                        search_code <= -6'sd31;
                        settle_count <= '0;
                        state <= SETTLE;
                    end

                    // data on the coils: the sequencer retries every lane
                    CAL_DONE:
                        if (search_not_idle) begin
                            not_idle <= 1'b1;
                            state <= IDLE;
                        end else begin
                            lane <= lane + 5'd1;
                            state <= PICK;
                        end

                    FINISH:
                        state <= mode == COMMAND_SCAN ? ROW_READY : SWEEP_DONE;

                    SWEEP_DONE: begin
                        lane <= lane + 5'd1;
                        state <= PICK;
                    end

                    // one offset row: both trims moved, every deskew code
                    ROW_START: begin
                        row_ready <= 1'b0;
                        clipped <= applied_a != 7'(saved_a + offset) || applied_b != 7'(saved_b + offset);
                        sweep_code <= '0;
                        settle_count <= '0;
                        state <= SETTLE;
                    end

                    ROW_READY: begin
                        row_ready <= 1'b1;
                        if (scan_next && row_ready) begin
                            row_ready <= 1'b0;
                            if (next_offset > 8'($signed(scan_last)))
                                state <= RESTORE;
                            else begin
                                offset <= 7'(next_offset);
                                state <= ROW_START;
                            end
                        end
                    end

                    RESTORE: begin
                        row_ready <= 1'b0;
                        scan_running <= 1'b0;
                        scan_done <= 1'b1;
                        state <= IDLE;
                    end

                    default: ;
                endcase
        end
endmodule
