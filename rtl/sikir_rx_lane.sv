// Training and tracking engine of one receive lane, on the 100 MHz logic clock.
// It runs the steps that the sequencer commands: offset search (the preamplifier's
// coarse code on both StrongARMs, then each StrongARM's trim), the lock-free sweep
// of all 128 deskew codes with a reseeded PRBS7 checker, word alignment, and traffic
// with a re-centring window every PERIOD words that probes the stored eye edges,
// steps one code or jumps one UI of codes, and re-aligns.
module sikir_rx_lane (
    input  logic        clock,
    input  logic        reset_n,

    // words from the FIFO, bit 0 first in time
    input  logic [15:0] raw_word,
    input  logic        raw_valid,

    // step command
    input  logic [2:0]  command,
    input  logic        command_strobe,

    // settings
    input  logic [23:0] timeout,
    input  logic [7:0]  cal_settle,
    input  logic [7:0]  cal_words,
    input  logic [5:0]  mid_limit,
    input  logic [5:0]  gap_limit,
    input  logic [7:0]  sweep_settle,
    input  logic [7:0]  sweep_words,
    input  logic [3:0]  width_tolerance,
    input  logic [6:0]  min_width,
    input  logic [31:0] period,
    input  logic [7:0]  window_prbs_words,
    input  logic [7:0]  window_align_words,
    input  logic [7:0]  probe_settle,
    input  logic [7:0]  probe_words,
    input  logic [7:0]  hysteresis,
    input  logic [6:0]  end_margin,
    input  logic        check_long,

    // analog controls
    output logic [6:0]  deskew_code,
    output logic [6:0]  tracking_code,
    output logic [5:0]  trim_a,
    output logic [5:0]  trim_b,
    output logic [4:0]  coarse,

    // results
    output logic        busy,
    output logic        not_idle,
    output logic        range_coarse,
    output logic        range_a,
    output logic        range_b,
    output logic        sweep_fail,
    output logic        no_inverted,
    output logic        step_timeout,
    output logic        lost,
    output logic        running,
    output logic        tracking,
    output logic [6:0]  centre,
    output logic [6:0]  edge_low,
    output logic [6:0]  edge_high,
    output logic [6:0]  spacing,
    output logic [3:0]  word_offset,
    output logic [15:0] window_count,
    output logic [15:0] jump_count,
    output logic [31:0] check_errors,
    output logic [31:0] check_bits,
    output logic [15:0] payload,
    output logic        payload_valid
);
    localparam logic [15:0] ALIGN_WORD = 16'hF4C8;
    localparam logic [15:0] START_WORD = 16'h0B37;

    localparam logic [2:0] COMMAND_STOP = 3'd0;
    localparam logic [2:0] COMMAND_CAL = 3'd1;
    localparam logic [2:0] COMMAND_SWEEP = 3'd2;
    localparam logic [2:0] COMMAND_ALIGN = 3'd3;
    localparam logic [2:0] COMMAND_START = 3'd4;
    localparam logic [2:0] COMMAND_CHECK = 3'd5;

    localparam logic [4:0] IDLE = 5'd0;
    localparam logic [4:0] CAL_SETTLE = 5'd1;
    localparam logic [4:0] CAL_COUNT = 5'd2;
    localparam logic [4:0] CAL_END = 5'd3;
    localparam logic [4:0] SWEEP_SETTLE = 5'd4;
    localparam logic [4:0] SWEEP_SEED = 5'd5;
    localparam logic [4:0] SWEEP_COUNT = 5'd6;
    localparam logic [4:0] SWEEP_SCAN = 5'd7;
    localparam logic [4:0] ALIGN = 5'd8;
    localparam logic [4:0] START = 5'd9;
    localparam logic [4:0] RUN = 5'd10;
    localparam logic [4:0] PROBE_SETTLE = 5'd11;
    localparam logic [4:0] PROBE_SEED = 5'd12;
    localparam logic [4:0] PROBE_COUNT = 5'd13;
    localparam logic [4:0] DECIDE = 5'd14;
    localparam logic [4:0] REALIGN = 5'd15;
    localparam logic [4:0] CHECK = 5'd16;
    localparam logic [4:0] CAL_NEXT = 5'd17;

    // offset search: coarse code first, then both trims; a search whose middle falls
    // between two codes counts both again
    localparam logic [2:0] PHASE_COARSE = 3'd0;
    localparam logic [2:0] PHASE_COARSE_TIE_LOW = 3'd1;
    localparam logic [2:0] PHASE_COARSE_TIE_HIGH = 3'd2;
    localparam logic [2:0] PHASE_FINE = 3'd3;
    localparam logic [2:0] PHASE_FINE_TIE_LOW = 3'd4;
    localparam logic [2:0] PHASE_FINE_TIE_HIGH = 3'd5;

    logic [4:0] state;

    function automatic logic [4:0] ones16(input logic [15:0] value);
        logic [4:0] total;
        total = '0;
        for (int index = 0; index < 16; index++)
            total = total + {4'd0, value[index]};
        return total;
    endfunction

    // checker
    logic [14:0] history;
    logic [15:0] error_bits;
    logic [14:0] next_history;
    logic        long_pattern;

    assign long_pattern = state == CHECK && check_long;

    sikir_prbs_checker pattern_checker (
        .word(raw_word),
        .history(history),
        .long_pattern(long_pattern),
        .errors(error_bits),
        .next_history(next_history)
    );

    // word alignment
    logic [15:0] previous_word;
    logic [31:0] window;
    logic [15:0] aligned;
    logic [15:0] match;
    logic        match_found;
    logic [3:0]  match_offset;
    logic [3:0]  candidate;
    logic [1:0]  match_count;
    logic        aligned_now;
    logic        realigned;     // alignment words seen since the start or the window's last step

    assign window = {raw_word, previous_word};
    assign aligned = window[{1'b0, word_offset} +: 16];

    genvar offset;
    generate
        for (offset = 0; offset < 16; offset = offset + 1) begin : compare
            assign match[offset] = window[offset + 15:offset] == ALIGN_WORD;
        end
    endgenerate

    // lowest matching offset
    function automatic logic [3:0] lowest(input logic [15:0] found);
        logic [3:0] result;
        result = '0;
        for (int index = 15; index >= 0; index--)
            if (found[index])
                result = index[3:0];
        return result;
    endfunction

    assign match_found = |match;
    assign match_offset = lowest(match);

    // three words at one offset
    assign aligned_now = raw_valid && match_found && match_offset == candidate && match_count == 2'd2;

    // step counters
    logic [23:0] step_timer;
    logic [31:0] word_count;
    logic [7:0]  settle_count;
    logic [7:0]  count_words;
    logic [15:0] error_total;
    logic [15:0] ones_total;
    logic        seed_good;

    // offset search: coarse on both StrongARMs, then A on even bits and B on odd bits
    logic signed [5:0] search_code;
    logic [2:0]  cal_phase;
    logic        coarse_phase;
    logic [11:0] decisions;
    logic        timed_out;
    logic        command_taken;
    logic        trim_start, trim_stop, trim_new_code, trim_count, trim_last_word, trim_finish;
    logic        tie_low, tie_high;
    logic [1:0][4:0] slicer_ones;
    logic [1:0][5:0] slicer_result;
    logic [1:0]  slicer_tie;
    logic [1:0]  slicer_not_idle;
    logic [1:0]  slicer_range;
    logic signed [5:0] coarse_result;
    logic        coarse_tie;
    logic        coarse_not_idle;

    assign decisions = {1'b0, cal_words, 3'b000};
    assign coarse_phase = cal_phase < PHASE_FINE;
    assign tie_low = cal_phase == PHASE_COARSE_TIE_LOW || cal_phase == PHASE_FINE_TIE_LOW;
    assign tie_high = cal_phase == PHASE_COARSE_TIE_HIGH || cal_phase == PHASE_FINE_TIE_HIGH;

    assign timed_out = busy && step_timer >= timeout;
    assign command_taken = command_strobe && !timed_out;
    assign trim_start = command_taken && command == COMMAND_CAL;

    // a search or a stop clears the flags
    always_comb
        case (command)
            COMMAND_SWEEP, COMMAND_ALIGN, COMMAND_START, COMMAND_CHECK: trim_stop = 1'b0;
            default: trim_stop = command_taken;
        endcase

    assign trim_new_code = !timed_out && !command_strobe && raw_valid && state == CAL_SETTLE
                           && settle_count + 8'd1 >= cal_settle;
    assign trim_count = !timed_out && !command_strobe && raw_valid && state == CAL_COUNT;
    assign trim_last_word = count_words + 8'd1 >= cal_words;
    assign trim_finish = !timed_out && !command_strobe && raw_valid && state == CAL_END;

    sikir_trim_search coarse_search (
        .clock(clock),
        .reset_n(reset_n),
        .start(trim_start),
        .stop(trim_stop),
        .new_code(trim_new_code),
        .count(trim_count && coarse_phase),
        .last_word(trim_last_word),
        .finish(trim_finish && coarse_phase),
        .tie_low(tie_low),
        .tie_high(tie_high),
        .pair(1'b1),
        .word_ones(slicer_ones[0]),
        .word_ones_pair(slicer_ones[1]),
        .code(search_code),
        .decisions(decisions),
        .mid_limit(mid_limit),
        .gap_limit(gap_limit),
        .result(coarse_result),
        .tie(coarse_tie),
        .not_idle(coarse_not_idle),
        .range(range_coarse)
    );

    genvar slicer;
    generate
        for (slicer = 0; slicer < 2; slicer = slicer + 1) begin : search
            assign slicer_ones[slicer] = ones16(raw_word & (16'h5555 << slicer));

            sikir_trim_search trim_search (
                .clock(clock),
                .reset_n(reset_n),
                .start(trim_start),
                .stop(trim_stop),
                .new_code(trim_new_code),
                .count(trim_count && !coarse_phase),
                .last_word(trim_last_word),
                .finish(trim_finish && !coarse_phase),
                .tie_low(tie_low),
                .tie_high(tie_high),
                .pair(1'b0),
                .word_ones(slicer_ones[slicer]),
                .word_ones_pair(5'd0),
                .code(search_code),
                .decisions(decisions),
                .mid_limit(mid_limit),
                .gap_limit(gap_limit),
                .result(slicer_result[slicer]),
                .tie(slicer_tie[slicer]),
                .not_idle(slicer_not_idle[slicer]),
                .range(slicer_range[slicer])
            );
        end
    endgenerate

    assign not_idle = coarse_not_idle || |slicer_not_idle;
    assign {range_b, range_a} = slicer_range;

    // sweep maps and scan
    logic [127:0] pass_map;
    logic [127:0] inverted_map;
    logic [6:0]   sweep_code;
    logic [1:0]   scan_pass;
    logic [7:0]   scan_index;
    logic         scan_bit;
    logic         in_run;
    logic [7:0]   run_start;
    logic [7:0]   run_end;
    logic [7:0]   run_width;
    logic [7:0]   run_room;
    logic [7:0]   widest;
    logic         best_found;
    logic [7:0]   best_start;
    logic [7:0]   best_end;
    logic [7:0]   best_room;
    logic         inverted_found;
    logic [7:0]   best_distance;
    logic [7:0]   run_centre;
    logic [7:0]   distance;

    assign scan_bit = scan_index < 8'd128
                      && (scan_pass == 2'd2 ? inverted_map[scan_index[6:0]] : pass_map[scan_index[6:0]]);
    assign run_end = scan_index - 8'd1;
    assign run_width = scan_index - run_start;
    assign run_room = run_start < 8'd127 - run_end ? run_start : 8'd127 - run_end;
    assign run_centre = (run_start + run_end) >> 1;
    assign distance = run_centre > {1'b0, centre} ? run_centre - {1'b0, centre} : {1'b0, centre} - run_centre;

    // tracking
    logic [31:0] payload_words;
    logic [6:0]  code;
    logic [6:0]  distance_low;
    logic [6:0]  distance_high;
    logic        probe_side;
    logic        moving_up;
    logic        moving_down;
    logic [15:0] probe_low_errors;
    logic [15:0] window_words;
    logic signed [8:0] low_edge_now;
    logic signed [8:0] high_edge_now;

    assign payload_words = period - {24'd0, window_prbs_words} - {24'd0, window_align_words} - 32'd1;
    assign low_edge_now = $signed({2'b00, code}) - $signed({2'b00, distance_low});
    assign high_edge_now = $signed({2'b00, code}) + $signed({2'b00, distance_high});

    // probes clamp to the range
    logic [6:0] probe_code_bits;
    assign probe_code_bits = probe_side ? (high_edge_now > 9'sd127 ? 7'd127 : high_edge_now[6:0])
                                        : (low_edge_now < 9'sd0 ? 7'd0 : low_edge_now[6:0]);

    assign edge_low = centre - distance_low;
    assign edge_high = centre + distance_high;

    always_comb
        case (state)
            CAL_SETTLE, CAL_COUNT: deskew_code = code;
            SWEEP_SETTLE, SWEEP_SEED, SWEEP_COUNT: deskew_code = sweep_code;
            PROBE_SETTLE, PROBE_SEED, PROBE_COUNT: deskew_code = probe_code_bits;
            default: deskew_code = code;
        endcase

    // sign and magnitude for the StrongARM trim DAC and the preamplifier's coarse DAC
    function automatic logic [5:0] sign_magnitude(input logic signed [5:0] value);
        return value < 0 ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
    endfunction

    logic searching;
    logic signed [5:0] trim_code_a, trim_code_b, coarse_code;
    logic signed [5:0] coarse_size;

    assign searching = state == CAL_SETTLE || state == CAL_COUNT || state == CAL_END || state == CAL_NEXT;

    // fine codes rest at 0 while the coarse code is searched
    assign coarse_code = !searching ? coarse_result
                       : cal_phase == PHASE_COARSE ? search_code
                       : coarse_result + 6'(coarse_phase && tie_high && coarse_tie);
    assign trim_code_a = !searching ? slicer_result[0]
                       : coarse_phase ? 6'sd0
                       : cal_phase == PHASE_FINE ? search_code
                       : slicer_result[0] + 6'(tie_high && slicer_tie[0]);
    assign trim_code_b = !searching ? slicer_result[1]
                       : coarse_phase ? 6'sd0
                       : cal_phase == PHASE_FINE ? search_code
                       : slicer_result[1] + 6'(tie_high && slicer_tie[1]);

    assign trim_a = sign_magnitude(trim_code_a);
    assign trim_b = sign_magnitude(trim_code_b);
    assign coarse_size = coarse_code < 0 ? -coarse_code : coarse_code;
    assign coarse = {coarse_code < 0, coarse_size[3:0]};

    assign busy = state != IDLE && state != RUN && state != CHECK;
    assign running = state == RUN;
    assign tracking_code = code;
    assign tracking = state == RUN || state == PROBE_SETTLE || state == PROBE_SEED
                      || state == PROBE_COUNT || state == DECIDE || state == REALIGN;

    // payload
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            payload <= '0;
            payload_valid <= 1'b0;
        end else begin
            payload <= aligned;
            payload_valid <= state == RUN && raw_valid;
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            previous_word <= '0;
            history <= '0;
            candidate <= '0;
            match_count <= '0;
            word_offset <= '0;
            realigned <= 1'b0;
            step_timer <= '0;
            word_count <= '0;
            settle_count <= '0;
            count_words <= '0;
            error_total <= '0;
            ones_total <= '0;
            seed_good <= 1'b0;
            search_code <= '0;
            cal_phase <= PHASE_COARSE;
            sweep_fail <= 1'b0;
            no_inverted <= 1'b0;
            step_timeout <= 1'b0;
            lost <= 1'b0;
            pass_map <= '0;
            inverted_map <= '0;
            sweep_code <= '0;
            scan_pass <= '0;
            scan_index <= '0;
            in_run <= 1'b0;
            run_start <= '0;
            widest <= '0;
            best_found <= 1'b0;
            best_start <= '0;
            best_end <= '0;
            best_room <= '0;
            inverted_found <= 1'b0;
            best_distance <= '0;
            centre <= 7'd64;
            code <= 7'd64;
            distance_low <= '0;
            distance_high <= '0;
            spacing <= '0;
            probe_side <= 1'b0;
            moving_up <= 1'b0;
            moving_down <= 1'b0;
            probe_low_errors <= '0;
            window_words <= '0;
            window_count <= '0;
            jump_count <= '0;
            check_errors <= '0;
            check_bits <= '0;
        end else begin
            if (raw_valid) begin
                previous_word <= raw_word;
                history <= next_history;
                if (match_found && match_offset == candidate)
                    match_count <= match_count == 2'd2 ? 2'd2 : match_count + 2'd1;
                else begin
                    candidate <= match_offset;
                    match_count <= {1'b0, match_found};
                end
            end

            if (busy)
                step_timer <= step_timer + 24'd1;
            else
                step_timer <= '0;
            if (timed_out) begin
                step_timeout <= 1'b1;
                state <= IDLE;
            end else if (command_strobe) begin
                step_timer <= '0;
                settle_count <= '0;
                count_words <= '0;
                step_timeout <= 1'b0;
                case (command)
                    COMMAND_CAL: begin
                        state <= CAL_SETTLE;
                        cal_phase <= PHASE_COARSE;
                        search_code <= -6'sd15;
                    end
                    COMMAND_SWEEP: begin
                        state <= SWEEP_SETTLE;
                        sweep_code <= '0;
                        pass_map <= '0;
                        inverted_map <= '0;
                        sweep_fail <= 1'b0;
                        no_inverted <= 1'b0;
                    end
                    COMMAND_ALIGN: state <= ALIGN;
                    COMMAND_START: begin
                        state <= START;
                        lost <= 1'b0;
                        realigned <= 1'b0;
                    end
                    COMMAND_CHECK: begin
                        state <= CHECK;
                        check_errors <= '0;
                        check_bits <= '0;
                        seed_good <= 1'b0;
                    end
                    default: begin
                        // a new training starts clean
                        state <= IDLE;
                        sweep_fail <= 1'b0;
                        no_inverted <= 1'b0;
                        lost <= 1'b0;
                    end
                endcase
            end else if (raw_valid)
                case (state)
                    // trim search, both StrongARMs side by side
                    CAL_SETTLE:
                        if (settle_count + 8'd1 >= cal_settle) begin
                            state <= CAL_COUNT;
                            count_words <= '0;
                        end else
                            settle_count <= settle_count + 8'd1;
                    CAL_COUNT:
                        if (trim_last_word) begin
                            settle_count <= '0;
                            state <= CAL_SETTLE;
                            case (cal_phase)
                                PHASE_COARSE, PHASE_FINE:
                                    if (search_code == (cal_phase == PHASE_COARSE ? 6'sd15 : 6'sd31))
                                        state <= CAL_END;
                                    else
                                        search_code <= search_code + 6'sd1;
                                PHASE_COARSE_TIE_HIGH: begin
                                    cal_phase <= PHASE_FINE;
                                    search_code <= -6'sd31;
                                end
                                PHASE_FINE_TIE_HIGH: state <= IDLE;
                                default: cal_phase <= cal_phase + 3'd1;
                            endcase
                        end else
                            count_words <= count_words + 8'd1;
                    CAL_END: state <= CAL_NEXT;

                    // lock-free sweep of every deskew code
                    SWEEP_SETTLE:
                        if (settle_count + 8'd1 >= sweep_settle)
                            state <= SWEEP_SEED;
                        else
                            settle_count <= settle_count + 8'd1;
                    SWEEP_SEED: begin
                        // a zero seed is never PRBS7
                        seed_good <= raw_word[15:9] != 7'd0;
                        error_total <= '0;
                        ones_total <= '0;
                        count_words <= '0;
                        state <= SWEEP_COUNT;
                    end
                    SWEEP_COUNT: begin : count_sweep
                        logic [15:0] errors_now, ones_now;
                        errors_now = error_total + {11'd0, ones16(error_bits)};
                        ones_now = ones_total + {11'd0, ones16(raw_word)};
                        error_total <= errors_now;
                        ones_total <= ones_now;
                        if (count_words + 8'd1 >= sweep_words) begin
                            // a window must hold PRBS7's share of ones
                            pass_map[sweep_code] <= seed_good && errors_now == 16'd0
                                                    && ones_now >= {8'd0, sweep_words} * 16'd6;
                            // a constant stream errs on every bit too, so an inverted eye
                            // must also hold PRBS7's share of ones
                            inverted_map[sweep_code] <= errors_now >= {4'd0, sweep_words, 4'd0} - {8'd0, sweep_words}
                                                        && ones_now >= {8'd0, sweep_words} * 16'd6
                                                        && ones_now <= {8'd0, sweep_words} * 16'd10;
                            settle_count <= '0;
                            if (sweep_code == 7'd127) begin
                                state <= SWEEP_SCAN;
                                scan_pass <= '0;
                                scan_index <= '0;
                                in_run <= 1'b0;
                                widest <= '0;
                                best_found <= 1'b0;
                                inverted_found <= 1'b0;
                            end else begin
                                sweep_code <= sweep_code + 7'd1;
                                state <= SWEEP_SETTLE;
                            end
                        end else
                            count_words <= count_words + 8'd1;
                    end

                    ALIGN:
                        if (aligned_now) begin
                            word_offset <= candidate;
                            state <= IDLE;
                        end

                    // idle decisions before the alignment words could read as the start word
                    START:
                        if (aligned_now) begin
                            word_offset <= candidate;
                            realigned <= 1'b1;
                        end else if (realigned && aligned == START_WORD) begin
                            state <= RUN;
                            word_count <= '0;
                        end

                    RUN:
                        if (word_count + 32'd1 >= payload_words) begin
                            state <= PROBE_SETTLE;
                            probe_side <= 1'b0;
                            settle_count <= '0;
                            window_words <= '0;
                            window_count <= window_count + 16'd1;
                        end else
                            word_count <= word_count + 32'd1;

                    // re-centring window
                    PROBE_SETTLE: begin
                        window_words <= window_words + 16'd1;
                        if (settle_count + 8'd1 >= probe_settle)
                            state <= PROBE_SEED;
                        else
                            settle_count <= settle_count + 8'd1;
                    end
                    PROBE_SEED: begin
                        window_words <= window_words + 16'd1;
                        error_total <= '0;
                        count_words <= '0;
                        state <= PROBE_COUNT;
                    end
                    PROBE_COUNT: begin : count_probe
                        logic [15:0] errors_now;
                        errors_now = error_total + {11'd0, ones16(error_bits)};
                        window_words <= window_words + 16'd1;
                        error_total <= errors_now;
                        if (count_words + 8'd1 >= probe_words) begin
                            settle_count <= '0;
                            if (!probe_side) begin
                                probe_low_errors <= errors_now;
                                probe_side <= 1'b1;
                                state <= PROBE_SETTLE;
                            end else
                                state <= DECIDE;
                        end else
                            count_words <= count_words + 8'd1;
                    end
                    REALIGN: begin
                        window_words <= window_words + 16'd1;
                        // the start word counts only after the alignment words: at the old
                        // offset a PRBS7 word with errors could read as the start word
                        if (aligned_now) begin
                            word_offset <= candidate;
                            realigned <= 1'b1;
                        end else if (realigned && aligned == START_WORD) begin
                            state <= RUN;
                            word_count <= '0;
                        end
                        if (window_words > {8'd0, window_prbs_words} + {8'd0, window_align_words} + 16'd16)
                            lost <= 1'b1;
                    end

                    CHECK:
                        // count once four words in a row are clean
                        if (!seed_good) begin
                            if (error_bits == 16'd0) begin
                                if (count_words + 8'd1 >= 8'd4)
                                    seed_good <= 1'b1;
                                else
                                    count_words <= count_words + 8'd1;
                            end else
                                count_words <= '0;
                        end else if (seed_good) begin
                            check_errors <= check_errors + {27'd0, ones16(error_bits)} < check_errors
                                            ? '1 : check_errors + {27'd0, ones16(error_bits)};
                            check_bits <= check_bits + 32'd16 < check_bits ? '1 : check_bits + 32'd16;
                        end
                    default: ;
                endcase

            // steps that need no word
            if (!command_strobe && !timed_out)
                case (state)
                    // after a search: tie, next search or done
                    CAL_NEXT: begin
                        settle_count <= '0;
                        state <= CAL_SETTLE;
                        if (cal_phase == PHASE_COARSE) begin
                            if (coarse_not_idle || range_coarse)
                                state <= IDLE;
                            else if (coarse_tie)
                                cal_phase <= PHASE_COARSE_TIE_LOW;
                            else begin
                                cal_phase <= PHASE_FINE;
                                search_code <= -6'sd31;
                            end
                        end else if (|slicer_tie)
                            cal_phase <= PHASE_FINE_TIE_LOW;
                        else
                            state <= IDLE;
                    end
                    SWEEP_SCAN: begin
                        if (scan_bit && !in_run) begin
                            in_run <= 1'b1;
                            run_start <= scan_index;
                        end else if (!scan_bit && in_run) begin
                            in_run <= 1'b0;
                            case (scan_pass)
                                2'd0:
                                    if (run_width > widest)
                                        widest <= run_width;
                                2'd1:
                                    // among the widest runs, the one with most room both ways
                                    if (run_width >= {1'b0, min_width} && run_width + {4'd0, width_tolerance} >= widest
                                        && (!best_found || run_room > best_room)) begin
                                        best_found <= 1'b1;
                                        best_start <= run_start;
                                        best_end <= run_end;
                                        best_room <= run_room;
                                    end
                                default:
                                    // nearest whole inverted eye
                                    if (run_width >= {1'b0, min_width} && run_start > 8'd0 && run_end < 8'd127
                                        && (!inverted_found || distance < best_distance)) begin
                                        inverted_found <= 1'b1;
                                        best_distance <= distance;
                                    end
                            endcase
                        end
                        // index 128 closes a run that reaches code 127; the pass ends one
                        // step later, once that run's choice is registered
                        if (scan_index == 8'd129) begin
                            scan_index <= '0;
                            in_run <= 1'b0;
                            scan_pass <= scan_pass + 2'd1;
                            if (scan_pass == 2'd1) begin
                                {moving_up, moving_down} <= 2'b00;
                                if (best_found) begin
                                    centre <= 7'((best_start + best_end) >> 1);
                                    code <= 7'((best_start + best_end) >> 1);
                                    distance_low <= 7'(((best_start + best_end) >> 1) - best_start);
                                    distance_high <= 7'(best_end - ((best_start + best_end) >> 1));
                                end else begin
                                    sweep_fail <= 1'b1;
                                    state <= IDLE;
                                end
                            end else if (scan_pass == 2'd2) begin
                                spacing <= inverted_found ? best_distance[6:0] : 7'd0;
                                no_inverted <= !inverted_found;
                                state <= IDLE;
                            end
                        end else
                            scan_index <= scan_index + 8'd1;
                    end
                    DECIDE: begin : decide_step
                        logic signed [8:0] jump, margin, code_now;
                        jump = $signed({1'b0, spacing, 1'b0});
                        margin = $signed({2'b00, end_margin});
                        code_now = $signed({2'b00, code});
                        // Jump only toward the end the lane has been moving to, so that a
                        // range shorter than one UI plus an eye cannot bounce it back. The
                        // new code must stay in range; an edge beyond it is probed at the end.
                        if (spacing != 7'd0 && moving_down && low_edge_now < margin
                            && code_now + jump <= 9'sd127 - margin) begin
                            code <= 7'(code_now + jump);
                            jump_count <= jump_count + 16'd1;
                        end else if (spacing != 7'd0 && moving_up && high_edge_now > 9'sd127 - margin
                                     && code_now - jump >= margin) begin
                            code <= 7'(code_now - jump);
                            jump_count <= jump_count + 16'd1;
                        end else if (probe_low_errors > error_total + {8'd0, hysteresis} && code != 7'd127) begin
                            code <= code + 7'd1;
                            {moving_up, moving_down} <= 2'b10;
                        end else if (error_total > probe_low_errors + {8'd0, hysteresis} && code != 7'd0) begin
                            code <= code - 7'd1;
                            {moving_up, moving_down} <= 2'b01;
                        end
                        realigned <= 1'b0;
                        state <= REALIGN;
                    end
                    default: ;
                endcase
        end
endmodule
