// What one receive lane keeps for traffic, on the 100 MHz logic clock: its codes,
// stored eye edges and spacing, word alignment, a PRBS checker, and traffic with a
// re-centring window every PERIOD words that probes the stored eye edges, steps
// one code or jumps one UI of codes, and re-aligns. The shared training engine
// writes the lane's codes and results through the write port while it serves it.
module sikir_rx_lane (
    input  logic        clock,
    input  logic        reset_n,

    // words from the FIFO, bit 0 first in time
    input  logic [15:0] raw_word,
    input  logic        raw_valid,

    // step command
    input  logic [2:0]  command,
    input  logic        command_strobe,

    // engine write port, taken while the lane is served
    input  logic        served,
    input  logic        write_coarse,
    input  logic        write_trims,
    input  logic        write_code,
    input  logic        write_eye,
    input  logic        write_cal_flags,
    input  logic        write_sweep_flags,
    input  logic        write_timeout,
    input  logic [4:0]  coarse_value,
    input  logic [5:0]  trim_a_value,
    input  logic [5:0]  trim_b_value,
    input  logic [6:0]  code_value,
    input  logic [6:0]  distance_low_value,
    input  logic [6:0]  distance_high_value,
    input  logic [6:0]  spacing_value,
    input  logic        flag_not_idle,
    input  logic        flag_range_coarse,
    input  logic        flag_range_a,
    input  logic        flag_range_b,
    input  logic        flag_sweep_fail,
    input  logic        flag_no_inverted,
    input  logic        align_timeout,

    // settings
    // settings, the shared sums made once for all lanes
    input  logic [31:0] payload_last,
    input  logic [9:0]  window_limit,
    input  logic [9:0]  start_limit,
    input  logic [7:0]  probe_settle,
    input  logic [7:0]  probe_words,
    input  logic [7:0]  hysteresis,
    input  logic [6:0]  end_margin,
    input  logic signed [8:0] end_high,
    input  logic        check_long,

    // analog controls, trims and coarse in sign and magnitude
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
    output logic [6:0]  distance_low,
    output logic [6:0]  distance_high,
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
    localparam logic [2:0] COMMAND_HOLD = 3'd1;
    localparam logic [2:0] COMMAND_ALIGN = 3'd3;
    localparam logic [2:0] COMMAND_START = 3'd4;
    localparam logic [2:0] COMMAND_CHECK = 3'd5;

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] ALIGN = 4'd1;
    localparam logic [3:0] START = 4'd2;
    localparam logic [3:0] RUN = 4'd3;
    localparam logic [3:0] PROBE_SETTLE = 4'd4;
    localparam logic [3:0] PROBE_SEED = 4'd5;
    localparam logic [3:0] PROBE_COUNT = 4'd6;
    localparam logic [3:0] DECIDE = 4'd7;
    localparam logic [3:0] REALIGN = 4'd8;
    localparam logic [3:0] CHECK = 4'd9;

    logic [3:0] state;

    function automatic logic [4:0] ones16(input logic [15:0] value);
        logic [4:0] total;
        total = '0;
        for (int index = 0; index < 16; index++)
            total = total + {4'd0, value[index]};
        return total;
    endfunction

    // checker for the window probes and check mode
    logic [14:0] history;
    logic [15:0] error_bits;
    logic [14:0] next_history;
    logic [4:0]  word_errors;

    sikir_prbs_checker pattern_checker (
        .word(raw_word),
        .history(history),
        .long_pattern(state == CHECK && check_long),
        .errors(error_bits),
        .next_history(next_history)
    );

    assign word_errors = ones16(error_bits);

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
    logic        realigned;     // alignment words seen since the start command or the window's step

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

    // tracking
    logic [31:0] word_count;
    logic [7:0]  settle_count;
    logic [7:0]  count_words;
    logic [11:0] error_total;
    logic [11:0] probe_low_errors;
    logic [9:0]  window_words;
    logic        seed_good;
    logic [6:0]  code;
    logic        probe_side;
    logic        moving_up;
    logic        moving_down;
    logic signed [8:0] low_edge_now;
    logic signed [8:0] high_edge_now;

    assign low_edge_now = $signed({2'b00, code}) - $signed({2'b00, distance_low});
    assign high_edge_now = $signed({2'b00, code}) + $signed({2'b00, distance_high});

    // probes clamp to the range
    logic [6:0] probe_code;
    assign probe_code = probe_side ? (high_edge_now > 9'sd127 ? 7'd127 : high_edge_now[6:0])
                                   : (low_edge_now < 9'sd0 ? 7'd0 : low_edge_now[6:0]);

    assign deskew_code = state == PROBE_SETTLE || state == PROBE_SEED || state == PROBE_COUNT ? probe_code : code;
    assign tracking_code = code;

    assign busy = state == ALIGN;
    assign running = state == RUN;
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

    // codes and results from the engine
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            coarse <= '0;
            trim_a <= '0;
            trim_b <= '0;
            not_idle <= 1'b0;
            range_coarse <= 1'b0;
            range_a <= 1'b0;
            range_b <= 1'b0;
            sweep_fail <= 1'b0;
            no_inverted <= 1'b0;
            step_timeout <= 1'b0;
            centre <= 7'd64;
            distance_low <= '0;
            distance_high <= '0;
            spacing <= '0;
        end else begin
            if (command_strobe && command == COMMAND_STOP) begin
                // a new training starts clean
                {not_idle, range_coarse, range_a, range_b} <= '0;
                {sweep_fail, no_inverted, step_timeout} <= '0;
            end
            if (served && write_coarse)
                coarse <= coarse_value;
            if (served && write_trims)
                {trim_b, trim_a} <= {trim_b_value, trim_a_value};
            if (served && write_cal_flags)
                {not_idle, range_coarse, range_a, range_b} <= {flag_not_idle, flag_range_coarse, flag_range_a,
                                                                flag_range_b};
            if (served && write_sweep_flags)
                {sweep_fail, no_inverted} <= {flag_sweep_fail, flag_no_inverted};
            if (served && write_eye) begin
                centre <= code_value;
                distance_low <= distance_low_value;
                distance_high <= distance_high_value;
                spacing <= spacing_value;
            end
            if (served && write_timeout || align_timeout && state == ALIGN)
                step_timeout <= 1'b1;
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
            word_count <= '0;
            settle_count <= '0;
            count_words <= '0;
            error_total <= '0;
            probe_low_errors <= '0;
            window_words <= '0;
            seed_good <= 1'b0;
            lost <= 1'b0;
            code <= 7'd64;
            probe_side <= 1'b0;
            moving_up <= 1'b0;
            moving_down <= 1'b0;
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

            if (served && write_code)
                code <= code_value;
            if (served && write_eye)
                {moving_up, moving_down} <= 2'b00;

            if (align_timeout && state == ALIGN)
                state <= IDLE;
            else if (command_strobe) begin
                settle_count <= '0;
                count_words <= '0;
                case (command)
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
                    COMMAND_HOLD: state <= IDLE;
                    default: begin
                        state <= IDLE;
                        lost <= 1'b0;
                    end
                endcase
            end else if (raw_valid)
                case (state)
                    ALIGN:
                        if (aligned_now) begin
                            word_offset <= candidate;
                            state <= IDLE;
                        end

                    // idle decisions before the alignment words could read as the start word
                    START: begin
                        if (window_words != 10'h3FF)
                            window_words <= window_words + 10'd1;
                        if (aligned_now) begin
                            word_offset <= candidate;
                            realigned <= 1'b1;
                            window_words <= '0;
                        end else if (realigned && aligned == START_WORD) begin
                            state <= RUN;
                            word_count <= '0;
                        end else if (realigned && window_words > start_limit) begin
                            // a missed start word waits for the next alignment words
                            lost <= 1'b1;
                            realigned <= 1'b0;
                        end
                    end

                    RUN:
                        if (word_count == payload_last) begin
                            state <= PROBE_SETTLE;
                            probe_side <= 1'b0;
                            settle_count <= '0;
                            window_words <= '0;
                            window_count <= window_count + 16'd1;
                        end else
                            word_count <= word_count + 32'd1;

                    // re-centring window
                    PROBE_SETTLE: begin
                        window_words <= window_words + 10'd1;
                        if (settle_count + 8'd1 >= probe_settle)
                            state <= PROBE_SEED;
                        else
                            settle_count <= settle_count + 8'd1;
                    end
                    PROBE_SEED: begin
                        window_words <= window_words + 10'd1;
                        error_total <= '0;
                        count_words <= '0;
                        state <= PROBE_COUNT;
                    end
                    PROBE_COUNT: begin : count_probe
                        logic [11:0] errors_now;
                        errors_now = error_total + {7'd0, word_errors};
                        window_words <= window_words + 10'd1;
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
                        if (window_words != 10'h3FF)
                            window_words <= window_words + 10'd1;
                        // the start word counts only after the alignment words: at the old
                        // offset a PRBS7 word with errors could read as the start word
                        if (aligned_now) begin
                            word_offset <= candidate;
                            realigned <= 1'b1;
                        end else if (realigned && aligned == START_WORD) begin
                            state <= RUN;
                            word_count <= '0;
                        end
                        // a missed start word waits for the next window's alignment words
                        if (window_words > window_limit && !lost) begin
                            lost <= 1'b1;
                            realigned <= 1'b0;
                        end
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
                        end else begin : count_check
                            logic [32:0] errors_sum, bits_sum;
                            errors_sum = {1'b0, check_errors} + {28'd0, word_errors};
                            bits_sum = {1'b0, check_bits} + 33'd16;
                            check_errors <= errors_sum[32] ? '1 : errors_sum[31:0];
                            check_bits <= bits_sum[32] ? '1 : bits_sum[31:0];
                        end
                    default: ;
                endcase

            // steps that need no word
            if (!command_strobe && state == DECIDE) begin : decide_step
                logic signed [8:0] jump, margin, code_now;
                jump = $signed({1'b0, spacing, 1'b0});
                margin = $signed({2'b00, end_margin});
                code_now = $signed({2'b00, code});
                // Jump only toward the end the lane has been moving to, so that a
                // range shorter than one UI plus an eye cannot bounce it back. The
                // new code must stay in range; an edge beyond it is probed at the end.
                if (spacing != 7'd0 && moving_down && low_edge_now < margin
                    && code_now + jump <= end_high) begin
                    code <= 7'(code_now + jump);
                    jump_count <= jump_count + 16'd1;
                end else if (spacing != 7'd0 && moving_up && high_edge_now > end_high
                             && code_now - jump >= margin) begin
                    code <= 7'(code_now - jump);
                    jump_count <= jump_count + 16'd1;
                end else if ({1'b0, probe_low_errors} > {1'b0, error_total} + {5'd0, hysteresis}
                             && code != 7'd127) begin
                    code <= code + 7'd1;
                    {moving_up, moving_down} <= 2'b10;
                end else if ({1'b0, error_total} > {1'b0, probe_low_errors} + {5'd0, hysteresis}
                             && code != 7'd0) begin
                    code <= code - 7'd1;
                    {moving_up, moving_down} <= 2'b01;
                end
                realigned <= 1'b0;
                state <= REALIGN;
            end
        end
endmodule
