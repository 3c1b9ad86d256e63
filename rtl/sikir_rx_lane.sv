// What one receive lane keeps for traffic, on the 100 MHz logic clock: its codes,
// stored eye edges and spacing, word alignment, a PRBS checker, and traffic with a
// re-centring window every PERIOD words, whose steps the die times, that probes
// the two codes the engine keeps here, steps one code or takes the engine's jump,
// and re-aligns. The shared training engine writes the lane's codes and results
// through the write port while it serves it.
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

    // probe codes and jump, worked out by the engine's visits
    input  logic        visited,
    input  logic [6:0]  probe_low_value,
    input  logic [6:0]  probe_high_value,
    input  logic        jump_value,
    input  logic [6:0]  jump_code_value,

    // the die's window steps, each lag a cycle later than the one before: the lane
    // takes those of its lag, its start word behind the first lane's, and start_lag
    // is the lag a start word taken now would have
    input  logic [3:0]  window_probe,
    input  logic [3:0]  window_high,
    input  logic [3:0]  window_count,
    input  logic [3:0]  window_decide,
    input  logic [1:0]  start_lag,
    input  logic        start_passed,
    input  logic        start_late,
    input  logic [9:0]  check_lag_value,

    // settings
    input  logic [7:0]  hysteresis,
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
    output logic        moving_up,
    output logic        moving_down,
    output logic        started,
    output logic [3:0]  jump_count,
    output logic        checked,
    output logic [9:0]  check_lag,
    output logic [15:0] check_errors,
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

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] ALIGN = 3'd1;
    localparam logic [2:0] START = 3'd2;
    localparam logic [2:0] RUN = 3'd3;        // traffic and its windows
    localparam logic [2:0] REALIGN = 3'd4;
    localparam logic [2:0] CHECK = 3'd5;

    logic [2:0] state;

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
    logic [1:0]  lag;
    logic [1:0]  clean_words;
    logic signed [9:0] balance;    // low probe's errors less the high probe's, 31 words of 16 at most
    logic        seed_good;
    logic [6:0]  code;
    logic [6:0]  probe_low, probe_high, jump_code;
    logic        jump;

    // the window's steps at the lane's lag
    logic in_run, probing, probe_side, counting, deciding;
    assign in_run = state == RUN;
    assign probing = in_run && window_probe[lag];
    assign probe_side = window_high[lag];
    assign counting = in_run && window_count[lag];
    assign deciding = in_run && window_decide[lag];

    logic [6:0] probe_code;
    assign probe_code = probe_side ? probe_high : probe_low;

    assign deskew_code = probing ? probe_code : code;
    assign tracking_code = code;

    assign busy = state == ALIGN;
    assign checked = seed_good;
    // After the alignment words only the start word may follow. Any other word
    // means that it was missed, and a payload word must not be taken for it.
    logic stray;
    assign stray = realigned && aligned != ALIGN_WORD && aligned != START_WORD;

    assign started = raw_valid && !command_strobe && realigned && aligned == START_WORD && !aligned_now
                     && (state == START || state == REALIGN);
    assign running = in_run && !probing && !deciding;
    assign tracking = state == RUN || state == REALIGN;

    // payload
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            payload <= '0;
            payload_valid <= 1'b0;
        end else begin
            payload <= aligned;
            payload_valid <= running && raw_valid;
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
            lag <= '0;
            clean_words <= '0;
            balance <= '0;
            seed_good <= 1'b0;
            lost <= 1'b0;
            code <= 7'd64;
            moving_up <= 1'b0;
            moving_down <= 1'b0;
            probe_low <= '0;
            probe_high <= '0;
            jump <= 1'b0;
            jump_code <= '0;
            jump_count <= '0;
            check_lag <= '0;
            check_errors <= '0;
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
            if (visited) begin
                probe_low <= probe_low_value;
                probe_high <= probe_high_value;
                jump <= jump_value;
                jump_code <= jump_code_value;
            end

            if (align_timeout && state == ALIGN)
                state <= IDLE;
            else if (command_strobe) begin
                clean_words <= '0;
                balance <= '0;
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
                    START:
                        if (aligned_now) begin
                            word_offset <= candidate;
                            realigned <= 1'b1;
                        end else if (started) begin
                            state <= RUN;
                            lag <= start_lag;
                        end else if (stray || start_passed && !lost) begin
                            // a missed start word waits for the next alignment words
                            lost <= 1'b1;
                            realigned <= 1'b0;
                        end

                    // re-centring window: both probes' errors
                    RUN:
                        if (counting)
                            balance <= probe_side ? balance - $signed({5'd0, word_errors})
                                                  : balance + $signed({5'd0, word_errors});
                    REALIGN: begin
                        // the start word counts only after the alignment words: at the old
                        // offset a PRBS7 word with errors could read as the start word
                        if (aligned_now) begin
                            word_offset <= candidate;
                            realigned <= 1'b1;
                        end else if (started) begin
                            state <= RUN;
                            lag <= start_lag;
                        end
                        // a missed start word waits for the next window's alignment words
                        if (!aligned_now && !started && (stray || (start_passed || start_late) && !lost)) begin
                            lost <= 1'b1;
                            realigned <= 1'b0;
                        end
                    end

                    CHECK:
                        // count once four words in a row are clean
                        if (!seed_good) begin
                            if (error_bits == 16'd0) begin
                                if (clean_words == 2'd3) begin
                                    seed_good <= 1'b1;
                                    check_lag <= check_lag_value;
                                end else
                                    clean_words <= clean_words + 2'd1;
                            end else
                                clean_words <= '0;
                        end else begin : count_check
                            logic [16:0] errors_sum;
                            errors_sum = {1'b0, check_errors} + {12'd0, word_errors};
                            check_errors <= errors_sum[16] ? '1 : errors_sum[15:0];
                        end
                    default: ;
                endcase

            // steps that need no word; the engine has worked out the jump
            if (!command_strobe && deciding) begin
                if (jump) begin
                    code <= jump_code;
                    if (jump_count != '1)
                        jump_count <= jump_count + 4'd1;
                end else if (balance > $signed({2'd0, hysteresis}) && code != 7'd127) begin
                    code <= code + 7'd1;
                    {moving_up, moving_down} <= 2'b10;
                end else if (balance < -$signed({2'd0, hysteresis}) && code != 7'd0) begin
                    code <= code - 7'd1;
                    {moving_up, moving_down} <= 2'b01;
                end
                realigned <= 1'b0;
                balance <= '0;
                state <= REALIGN;
            end
        end
endmodule
