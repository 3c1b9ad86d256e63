// Sikir receive logic on the retimer die.
// Every lane keeps its deserialiser, FIFO, word alignment, checker, codes and
// re-centring steps; one training engine, stepped from lane to lane, runs offset
// calibration, the deskew sweep and the margin scan, and works out the lanes'
// probe codes and jumps in traffic. The die keeps one window timer and one count
// of checked words for all lanes. The sequencer runs the
// training steps in order (offset search, deskew sweep, word alignment, re-trim
// at the trained phase, start of traffic) and at each step asks for the transmit
// mode it needs in STATUS.request, then waits for software to confirm it in
// LINK_MODE. A step that waits has a time-out that leaves a status bit; a lane's
// time-out counts only while the engine serves it.
module sikir_rx #(
    parameter int LANES = 16
) (
    input  logic                  clock,
    input  logic                  reset_n,

    // register bus
    input  logic                  register_write,
    input  logic [7:0]            register_address,
    input  logic [31:0]           register_write_data,
    output logic [31:0]           register_read_data,

    // lane words from rx_demux, each on its own forwarded 200 MHz clock
    input  logic [LANES-1:0]      demux_clock,
    input  logic [8*LANES-1:0]    demux_word,

    // analog controls
    output logic [7*LANES-1:0]    deskew_code,
    output logic [6*LANES-1:0]    trim_a,
    output logic [6*LANES-1:0]    trim_b,
    output logic [5*LANES-1:0]    coarse,

    // payload
    output logic [16*LANES-1:0]   payload,
    output logic [LANES-1:0]      payload_valid,
    output logic                  trained
);
    localparam logic [31:0] IDENTITY = 32'h5349_5201;

    localparam logic [2:0] MODE_IDLE = 3'd0;
    localparam logic [2:0] MODE_PRBS7 = 3'd1;
    localparam logic [2:0] MODE_PRBS15 = 3'd2;
    localparam logic [2:0] MODE_ALIGN = 3'd3;
    localparam logic [2:0] MODE_TRAFFIC = 3'd4;

    // lane commands
    localparam logic [2:0] COMMAND_STOP = 3'd0;
    localparam logic [2:0] COMMAND_HOLD = 3'd1;
    localparam logic [2:0] COMMAND_ALIGN = 3'd3;
    localparam logic [2:0] COMMAND_START = 3'd4;
    localparam logic [2:0] COMMAND_CHECK = 3'd5;

    // engine commands
    localparam logic [1:0] ENGINE_CAL = 2'd1;
    localparam logic [1:0] ENGINE_SWEEP = 2'd2;
    localparam logic [1:0] ENGINE_SCAN = 2'd3;

    localparam logic [3:0] STEP_IDLE = 4'd0;
    localparam logic [3:0] STEP_CAL_WAIT = 4'd1;
    localparam logic [3:0] STEP_CAL = 4'd2;
    localparam logic [3:0] STEP_RETRY = 4'd3;
    localparam logic [3:0] STEP_SWEEP_WAIT = 4'd4;
    localparam logic [3:0] STEP_SWEEP = 4'd5;
    localparam logic [3:0] STEP_ALIGN_WAIT = 4'd6;
    localparam logic [3:0] STEP_ALIGN = 4'd7;
    localparam logic [3:0] STEP_RETRIM_WAIT = 4'd8;
    localparam logic [3:0] STEP_RETRIM = 4'd9;
    localparam logic [3:0] STEP_START = 4'd10;
    localparam logic [3:0] STEP_RUN = 4'd11;
    localparam logic [3:0] STEP_CHECK = 4'd12;
    localparam logic [3:0] STEP_FAIL = 4'd13;
    localparam logic [3:0] STEP_SCAN = 4'd14;

    // registers
    logic [2:0]  link_mode;
    logic [LANES-1:0] lane_enable;
    logic [23:0] timeout;
    logic [7:0]  cal_settle, cal_words;
    logic [5:0]  mid_limit, gap_limit;
    logic [7:0]  sweep_settle, sweep_words;
    logic [3:0]  width_tolerance;
    logic [6:0]  min_width;
    logic [31:0] period;
    logic [7:0]  window_prbs_words, window_align_words, probe_settle;
    logic [4:0]  probe_words;
    logic [7:0]  hysteresis;
    logic [6:0]  end_margin;
    logic [7:0]  retry_limit;
    logic        check_long;
    logic [15:0] retry_words;
    logic [7:0]  step_settle;
    logic        train_strobe, check_strobe, traffic_strobe, abort_strobe, scan_strobe;
    logic [3:0]  scan_lane;
    logic [5:0]  scan_first, scan_last;
    logic [4:0]  scan_step;
    logic        scan_next, scan_stop;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            link_mode <= MODE_IDLE;
            lane_enable <= '1;
            timeout <= 24'h020000;
            cal_settle <= 8'd8;
            cal_words <= 8'd8;
            mid_limit <= 6'd8;
            gap_limit <= 6'd8;
            sweep_settle <= 8'd8;
            sweep_words <= 8'd32;
            width_tolerance <= 4'd3;
            min_width <= 7'd3;
            period <= 32'd65536;
            window_prbs_words <= 8'd64;
            window_align_words <= 8'd8;
            probe_settle <= 8'd8;
            probe_words <= 5'd16;
            hysteresis <= 8'd3;
            end_margin <= 7'd4;
            retry_limit <= 8'd3;
            check_long <= 1'b0;
            retry_words <= 16'd256;
            step_settle <= 8'd16;
            {train_strobe, check_strobe, traffic_strobe, abort_strobe, scan_strobe} <= '0;
            scan_lane <= 4'd0;
            scan_first <= 6'h28;
            scan_last <= 6'h18;
            scan_step <= 5'd8;
            {scan_next, scan_stop} <= '0;
        end else begin
            {train_strobe, check_strobe, traffic_strobe, abort_strobe, scan_strobe} <= '0;
            {scan_next, scan_stop} <= '0;
            if (register_write)
                case (register_address)
                    8'h01: {scan_strobe, abort_strobe, traffic_strobe, check_strobe, train_strobe}
                               <= register_write_data[4:0];
                    8'h02: link_mode <= register_write_data[2:0];
                    8'h04: lane_enable <= register_write_data[LANES-1:0];
                    8'h06: timeout <= register_write_data[23:0];
                    8'h07: begin
                        cal_settle <= register_write_data[7:0];
                        cal_words <= register_write_data[15:8];
                        mid_limit <= register_write_data[21:16];
                        gap_limit <= register_write_data[29:24];
                    end
                    8'h08: begin
                        sweep_settle <= register_write_data[7:0];
                        sweep_words <= register_write_data[15:8];
                        width_tolerance <= register_write_data[19:16];
                        min_width <= register_write_data[30:24];
                    end
                    8'h09: period <= register_write_data;
                    8'h0A: begin
                        window_prbs_words <= register_write_data[7:0];
                        window_align_words <= register_write_data[15:8];
                        probe_settle <= register_write_data[23:16];
                        probe_words <= register_write_data[28:24];
                    end
                    8'h0B: begin
                        hysteresis <= register_write_data[7:0];
                        end_margin <= register_write_data[14:8];
                        retry_limit <= register_write_data[23:16];
                    end
                    8'h0C: check_long <= register_write_data[0];
                    8'h0D: begin
                        retry_words <= register_write_data[15:0];
                        step_settle <= register_write_data[23:16];
                    end
                    8'h80: {scan_stop, scan_next} <= register_write_data[1:0];
                    8'h81: begin
                        scan_lane <= register_write_data[3:0];
                        scan_first <= register_write_data[13:8];
                        scan_last <= register_write_data[21:16];
                        scan_step <= register_write_data[28:24];
                    end
                    default: ;
                endcase
        end

    // lanes
    logic [LANES-1:0] raw_valid, busy, running, tracking, not_idle, range_a, range_b, range_coarse;
    logic [LANES-1:0] sweep_fail, no_inverted, step_timeout, lost, overflow, underflow;
    logic [16*LANES-1:0] raw_word;
    logic [7*LANES-1:0]  centre, distance_low, distance_high, spacing, tracking_code;
    logic [4*LANES-1:0]  word_offset;
    logic [4*LANES-1:0]  jump_count;
    logic [16*LANES-1:0] check_errors;
    logic [10*LANES-1:0] check_lag;
    logic [LANES-1:0] started, checked, moving_up, moving_down;
    logic [LANES-1:0] failed;
    logic [LANES-1:0] active;
    logic [2:0]  command;
    logic        command_strobe;
    logic        align_timeout;
    logic [3:0]  step;

    assign active = lane_enable & ~failed;

    // settings that every lane compares with, made once
    logic [31:0] payload_words, payload_last;
    logic signed [8:0] end_high;

    assign payload_words = period - {24'd0, window_prbs_words} - {24'd0, window_align_words} - 32'd1;
    assign payload_last = payload_words == 32'd0 ? 32'd0 : payload_words - 32'd1;
    assign end_high = 9'sd127 - $signed({2'b00, end_margin});

    // One window timer for the die. Every lane takes the same start word within a
    // word or two of the others, so the first one restarts the timer and each lane
    // keeps how many words it came after. The transmitter counts PERIOD from the
    // same start word. The timer counts down to the window, which the lanes open
    // at 0 and each lane that came k words after the first k words later.
    logic [31:0] window_timer;
    logic [2:0]  since_start;    // words since the first lane's start word, up to 4
    logic        window_open;
    logic [1:0]  start_lag;
    logic        start_passed;
    logic        start_late;
    logic [15:0] window_count;

    assign start_lag = since_start >= 3'd3 ? 2'd0 : 2'(since_start + 3'd1);
    assign start_passed = since_start == 3'd3;
    assign window_open = window_timer == '0;
    // the window's start word is due after its PRBS7 and alignment words, 3 words
    // later in a lane that came 3 words after the first; 8 words on, a lane still
    // waiting for it has missed it, even when every lane has
    assign start_late = window_timer == ~(32'(window_prbs_words) + 32'(window_align_words) + 32'd7);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            window_timer <= '1;
            since_start <= 3'd4;
            window_count <= '0;
        end else begin
            if (|started && since_start >= 3'd3) begin
                window_timer <= payload_last;
                since_start <= '0;
            end else begin
                window_timer <= window_timer - 32'd1;
                if (since_start != 3'd4)
                    since_start <= since_start + 3'd1;
            end
            // windows of the die
            if (window_open && |(running & active))
                window_count <= window_count + 16'd1;
        end

    // The window's steps for a lane with no lag: the low probe code settles, a word
    // seeds the checker and the errors are counted, the same for the high probe code,
    // and the lane decides. Each lag takes them a cycle later than the one before.
    localparam logic [2:0] PROBE_NONE = 3'd0;
    localparam logic [2:0] PROBE_SETTLE = 3'd1;
    localparam logic [2:0] PROBE_SEED = 3'd2;
    localparam logic [2:0] PROBE_COUNT = 3'd3;
    localparam logic [2:0] PROBE_DECIDE = 3'd4;

    logic [2:0] probe_step;
    logic       probe_side;
    logic [7:0] probe_count;
    logic [2:0] probe_delayed, high_delayed, count_delayed, decide_delayed;
    logic [3:0] window_probe, window_high, window_count_step, window_decide;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            probe_step <= PROBE_NONE;
            probe_side <= 1'b0;
            probe_count <= '0;
            {probe_delayed, high_delayed, count_delayed, decide_delayed} <= '0;
        end else begin
            probe_delayed <= window_probe[2:0];
            high_delayed <= window_high[2:0];
            count_delayed <= window_count_step[2:0];
            decide_delayed <= window_decide[2:0];
            if (|started && since_start >= 3'd3)
                // a new start word: lanes enter traffic outside a window
                probe_step <= PROBE_NONE;
            else if (window_open) begin
                probe_step <= PROBE_SETTLE;
                probe_side <= 1'b0;
                probe_count <= '0;
            end else
                case (probe_step)
                    PROBE_SETTLE:
                        if (probe_count + 8'd1 >= probe_settle)
                            probe_step <= PROBE_SEED;
                        else
                            probe_count <= probe_count + 8'd1;
                    PROBE_SEED: begin
                        probe_count <= '0;
                        probe_step <= PROBE_COUNT;
                    end
                    PROBE_COUNT:
                        if (probe_count + 8'd1 >= {3'd0, probe_words}) begin
                            probe_count <= '0;
                            if (!probe_side) begin
                                probe_side <= 1'b1;
                                probe_step <= PROBE_SETTLE;
                            end else
                                probe_step <= PROBE_DECIDE;
                        end else
                            probe_count <= probe_count + 8'd1;
                    default: probe_step <= PROBE_NONE;
                endcase
        end

    assign window_probe = {probe_delayed, probe_step == PROBE_SETTLE || probe_step == PROBE_SEED
                                          || probe_step == PROBE_COUNT};
    assign window_high = {high_delayed, probe_side};
    assign window_count_step = {count_delayed, probe_step == PROBE_COUNT};
    assign window_decide = {decide_delayed, probe_step == PROBE_DECIDE};

    // Check mode counts words once for the die, from the first lane whose checker
    // is seeded; a lane seeded later keeps how many words it came after.
    logic [27:0] check_words, check_words_next;
    logic [9:0]  check_lag_value;
    logic        check_counting;

    assign check_counting = |(checked & active) && step == STEP_CHECK && !command_strobe;
    assign check_words_next = check_counting && check_words != '1 ? check_words + 28'd1 : check_words;
    assign check_lag_value = check_words_next > 28'd1023 ? 10'd1023 : check_words_next[9:0];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            check_words <= '0;
        else if (check_strobe && step == STEP_RUN)
            check_words <= '0;
        else
            check_words <= check_words_next;

    // engine
    logic [1:0]  engine_command;
    logic        engine_strobe;
    logic        engine_stop;
    logic        engine_busy;
    logic        engine_not_idle;
    logic [3:0]  served;
    logic        write_coarse, write_trims, write_code, write_eye, write_cal_flags, write_sweep_flags, write_timeout;
    logic [4:0]  coarse_value;
    logic [5:0]  trim_a_value, trim_b_value;
    logic [6:0]  code_value, distance_low_value, distance_high_value, spacing_value;
    logic        flag_not_idle, flag_range_coarse, flag_range_a, flag_range_b, flag_sweep_fail, flag_no_inverted;
    logic [31:0] scan_row, scan_edges;
    logic [3:0]  visit;
    logic [6:0]  probe_low, probe_high, jump_code;
    logic        jump;

    assign engine_stop = abort_strobe || train_strobe;

    sikir_rx_engine #(.LANES(LANES)) engine (
        .clock(clock),
        .reset_n(reset_n),
        .raw_word(raw_word),
        .raw_valid(raw_valid),
        .command(engine_command),
        .command_strobe(engine_strobe),
        .stop(engine_stop),
        .lanes(active),
        .timeout(timeout),
        .cal_settle(cal_settle),
        .cal_words(cal_words),
        .mid_limit(mid_limit),
        .gap_limit(gap_limit),
        .sweep_settle(sweep_settle),
        .sweep_words(sweep_words),
        .width_tolerance(width_tolerance),
        .min_width(min_width),
        .scan_lane(scan_lane),
        .scan_first(scan_first),
        .scan_last(scan_last),
        .scan_step(scan_step),
        .scan_next(scan_next),
        .scan_stop(scan_stop),
        .lane_code(tracking_code),
        .lane_trim_a(trim_a),
        .lane_trim_b(trim_b),
        .lane_distance_low(distance_low),
        .lane_distance_high(distance_high),
        .lane_spacing(spacing),
        .lane_moving_up(moving_up),
        .lane_moving_down(moving_down),
        .end_margin(end_margin),
        .end_high(end_high),
        .busy(engine_busy),
        .not_idle(engine_not_idle),
        .served(served),
        .write_coarse(write_coarse),
        .write_trims(write_trims),
        .write_code(write_code),
        .write_eye(write_eye),
        .write_cal_flags(write_cal_flags),
        .write_sweep_flags(write_sweep_flags),
        .write_timeout(write_timeout),
        .coarse_value(coarse_value),
        .trim_a_value(trim_a_value),
        .trim_b_value(trim_b_value),
        .code_value(code_value),
        .distance_low(distance_low_value),
        .distance_high(distance_high_value),
        .spacing(spacing_value),
        .flag_not_idle(flag_not_idle),
        .flag_range_coarse(flag_range_coarse),
        .flag_range_a(flag_range_a),
        .flag_range_b(flag_range_b),
        .flag_sweep_fail(flag_sweep_fail),
        .flag_no_inverted(flag_no_inverted),
        .scan_row(scan_row),
        .scan_edges(scan_edges),
        .visit(visit),
        .probe_low(probe_low),
        .probe_high(probe_high),
        .jump(jump),
        .jump_code(jump_code)
    );

    genvar lane;
    generate
    for (lane = 0; lane < LANES; lane = lane + 1) begin : lanes
        sikir_rx_fifo fifo (
            .demux_clock(demux_clock[lane]),
            .demux_word(demux_word[8*lane +: 8]),
            .clock(clock),
            .reset_n(reset_n),
            .word(raw_word[16*lane +: 16]),
            .word_valid(raw_valid[lane]),
            .overflow(overflow[lane]),
            .underflow(underflow[lane])
        );

        sikir_rx_lane keep (
            .clock(clock),
            .reset_n(reset_n),
            .raw_word(raw_word[16*lane +: 16]),
            .raw_valid(raw_valid[lane]),
            .command(command),
            .command_strobe(command_strobe && (command == COMMAND_STOP || active[lane])),
            .served(served == lane),
            .write_coarse(write_coarse),
            .write_trims(write_trims),
            .write_code(write_code),
            .write_eye(write_eye),
            .write_cal_flags(write_cal_flags),
            .write_sweep_flags(write_sweep_flags),
            .write_timeout(write_timeout),
            .coarse_value(coarse_value),
            .trim_a_value(trim_a_value),
            .trim_b_value(trim_b_value),
            .code_value(code_value),
            .distance_low_value(distance_low_value),
            .distance_high_value(distance_high_value),
            .spacing_value(spacing_value),
            .flag_not_idle(flag_not_idle),
            .flag_range_coarse(flag_range_coarse),
            .flag_range_a(flag_range_a),
            .flag_range_b(flag_range_b),
            .flag_sweep_fail(flag_sweep_fail),
            .flag_no_inverted(flag_no_inverted),
            .align_timeout(align_timeout),
            .visited(visit == lane),
            .probe_low_value(probe_low),
            .probe_high_value(probe_high),
            .jump_value(jump),
            .jump_code_value(jump_code),
            .window_probe(window_probe),
            .window_high(window_high),
            .window_count(window_count_step),
            .window_decide(window_decide),
            .start_lag(start_lag),
            .start_passed(start_passed),
            .start_late(start_late),
            .check_lag_value(check_lag_value),
            .hysteresis(hysteresis),
            .check_long(check_long),
            .deskew_code(deskew_code[7*lane +: 7]),
            .tracking_code(tracking_code[7*lane +: 7]),
            .trim_a(trim_a[6*lane +: 6]),
            .trim_b(trim_b[6*lane +: 6]),
            .coarse(coarse[5*lane +: 5]),
            .busy(busy[lane]),
            .not_idle(not_idle[lane]),
            .range_coarse(range_coarse[lane]),
            .range_a(range_a[lane]),
            .range_b(range_b[lane]),
            .sweep_fail(sweep_fail[lane]),
            .no_inverted(no_inverted[lane]),
            .step_timeout(step_timeout[lane]),
            .lost(lost[lane]),
            .running(running[lane]),
            .tracking(tracking[lane]),
            .centre(centre[7*lane +: 7]),
            .distance_low(distance_low[7*lane +: 7]),
            .distance_high(distance_high[7*lane +: 7]),
            .spacing(spacing[7*lane +: 7]),
            .word_offset(word_offset[4*lane +: 4]),
            .moving_up(moving_up[lane]),
            .moving_down(moving_down[lane]),
            .started(started[lane]),
            .jump_count(jump_count[4*lane +: 4]),
            .checked(checked[lane]),
            .check_lag(check_lag[10*lane +: 10]),
            .check_errors(check_errors[16*lane +: 16]),
            .payload(payload[16*lane +: 16]),
            .payload_valid(payload_valid[lane])
        );
    end
    endgenerate

    // sequencer
    logic [3:0]  step_seen;
    logic [2:0]  request;
    logic [24:0] step_timer;
    logic [24:0] timer_now;
    logic        timed_step;
    logic [15:0] wait_count;
    logic        issued;
    logic        engine_seen;
    logic [7:0]  retries;
    logic        link_not_idle;
    logic        fifo_error;
    logic [15:0] timeouts;
    logic        lanes_busy;
    logic        waits_for_mode;

    assign lanes_busy = |(busy & active);
    assign trained = step == STEP_RUN;

    always_comb
        case (step)
            STEP_SWEEP_WAIT, STEP_SWEEP, STEP_SCAN: request = MODE_PRBS7;
            STEP_ALIGN_WAIT, STEP_ALIGN: request = MODE_ALIGN;
            STEP_START, STEP_RUN: request = MODE_TRAFFIC;
            STEP_CHECK: request = check_long ? MODE_PRBS15 : MODE_PRBS7;
            default: request = MODE_IDLE;
        endcase

    assign waits_for_mode = step == STEP_CAL_WAIT || step == STEP_SWEEP_WAIT
                            || step == STEP_ALIGN_WAIT || step == STEP_RETRIM_WAIT;

    // The step timer restarts on every step change. Steps that wait for software or
    // for the lanes end at TIMEOUT; the engine's steps leave it to the engine, which
    // gives each lane TIMEOUT while it serves it; retry pauses, traffic, checks, scans
    // and the fail step have none.
    assign timer_now = step != step_seen ? 25'd0 : step_timer;
    assign timed_step = waits_for_mode || step == STEP_ALIGN || step == STEP_START;
    assign align_timeout = step == STEP_ALIGN && timer_now >= {1'b0, timeout} && !train_strobe && !abort_strobe;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            step <= STEP_IDLE;
            step_seen <= STEP_IDLE;
            step_timer <= '0;
            wait_count <= '0;
            issued <= 1'b0;
            engine_seen <= 1'b0;
            retries <= '0;
            link_not_idle <= 1'b0;
            fifo_error <= 1'b0;
            timeouts <= '0;
            failed <= '0;
            command <= COMMAND_STOP;
            command_strobe <= 1'b0;
            engine_command <= ENGINE_CAL;
            engine_strobe <= 1'b0;
        end else begin
            command_strobe <= 1'b0;
            engine_strobe <= 1'b0;
            step_seen <= step;
            step_timer <= timer_now + 25'd1;
            if (|(overflow | underflow) && step == STEP_RUN)
                fifo_error <= 1'b1;

            // lanes that time out or end a search at the end of a range drop out
            // flags of the last training clear a cycle after a command
            if (!command_strobe)
                failed <= failed | (lane_enable & (step_timeout | range_coarse | range_a | range_b | sweep_fail));

            if (abort_strobe) begin
                step <= STEP_IDLE;
                command <= COMMAND_STOP;
                command_strobe <= 1'b1;
            end else if (train_strobe) begin
                step <= STEP_CAL_WAIT;
                wait_count <= '0;
                retries <= '0;
                link_not_idle <= 1'b0;
                fifo_error <= 1'b0;
                timeouts <= '0;
                failed <= '0;
                command <= COMMAND_STOP;
                command_strobe <= 1'b1;
            end else if (timed_step && timer_now >= {1'b0, timeout}) begin
                timeouts[step] <= 1'b1;
                case (step)
                    // lanes still aligning are flagged and drop out
                    STEP_ALIGN: step <= (active & ~busy) != '0 ? STEP_RETRIM_WAIT : STEP_FAIL;
                    STEP_START: begin
                        failed <= failed | (lane_enable & ~running);
                        step <= |(running & active) ? STEP_RUN : STEP_FAIL;
                    end
                    default: begin
                        step <= STEP_FAIL;
                        command <= COMMAND_STOP;
                        command_strobe <= 1'b1;
                    end
                endcase
            end else if (waits_for_mode) begin
                // the transmitter has changed mode, then words settle
                if (link_mode != request)
                    wait_count <= '0;
                else if (wait_count + 16'd1 >= {8'd0, step_settle}) begin
                    wait_count <= '0;
                    issued <= 1'b0;
                    if (step == STEP_ALIGN_WAIT) begin
                        command <= COMMAND_ALIGN;
                        command_strobe <= 1'b1;
                    end else begin
                        engine_command <= step == STEP_SWEEP_WAIT ? ENGINE_SWEEP : ENGINE_CAL;
                        engine_strobe <= 1'b1;
                    end
                    step <= step + 4'd1;
                end else
                    wait_count <= wait_count + 16'd1;
            end else
                case (step)
                    STEP_CAL, STEP_RETRIM:
                        if (!issued)
                            issued <= 1'b1;
                        else if (!engine_busy) begin
                            if (engine_not_idle) begin
                                // data on the coils: retry after a pause
                                link_not_idle <= 1'b1;
                                if (retries >= retry_limit) begin
                                    step <= STEP_FAIL;
                                end else begin
                                    retries <= retries + 8'd1;
                                    wait_count <= '0;
                                    step <= step == STEP_CAL ? STEP_RETRY : STEP_RETRIM_WAIT;
                                end
                            end else if (active == '0)
                                step <= STEP_FAIL;
                            else if (step == STEP_CAL)
                                step <= STEP_SWEEP_WAIT;
                            else begin
                                command <= COMMAND_START;
                                command_strobe <= 1'b1;
                                step <= STEP_START;
                            end
                        end
                    STEP_RETRY:
                        if (wait_count + 16'd1 >= retry_words) begin
                            wait_count <= '0;
                            step <= STEP_CAL_WAIT;
                        end else
                            wait_count <= wait_count + 16'd1;
                    STEP_SWEEP:
                        if (!issued)
                            issued <= 1'b1;
                        else if (!engine_busy)
                            step <= active == '0 ? STEP_FAIL : STEP_ALIGN_WAIT;
                    STEP_ALIGN:
                        if (!issued)
                            issued <= 1'b1;
                        else if (!lanes_busy)
                            step <= active == '0 ? STEP_FAIL : STEP_RETRIM_WAIT;
                    STEP_START:
                        if (active != '0 && (running & active) == active)
                            step <= STEP_RUN;
                    STEP_RUN:
                        if (check_strobe) begin
                            command <= COMMAND_CHECK;
                            command_strobe <= 1'b1;
                            step <= STEP_CHECK;
                        end else if (scan_strobe) begin
                            // tracking is held off during the scan
                            command <= COMMAND_HOLD;
                            command_strobe <= 1'b1;
                            wait_count <= '0;
                            issued <= 1'b0;
                            step <= STEP_SCAN;
                        end
                    STEP_CHECK:
                        if (traffic_strobe) begin
                            command <= COMMAND_START;
                            command_strobe <= 1'b1;
                            step <= STEP_START;
                        end
                    STEP_SCAN:
                        if (!issued) begin
                            // PRBS7 from the transmitter, then words settle
                            if (scan_stop) begin
                                command <= COMMAND_START;
                                command_strobe <= 1'b1;
                                step <= STEP_START;
                            end else if (link_mode != request)
                                wait_count <= '0;
                            else if (wait_count + 16'd1 >= {8'd0, step_settle}) begin
                                engine_command <= ENGINE_SCAN;
                                engine_strobe <= 1'b1;
                                issued <= 1'b1;
                                engine_seen <= 1'b0;
                            end else
                                wait_count <= wait_count + 16'd1;
                        end else if (engine_busy)
                            engine_seen <= 1'b1;
                        else if (engine_seen) begin
                            // trained codes restored: every lane re-aligns
                            command <= COMMAND_START;
                            command_strobe <= 1'b1;
                            step <= STEP_START;
                        end
                    default: ;
                endcase
        end

    // register read
    logic [3:0] lane_select;
    logic [27:0] lane_words;
    assign lane_words = check_words - {18'd0, check_lag[10*register_address[3:0] +: 10]};
    logic [6:0] centre_read, edge_low_read, edge_high_read;
    assign lane_select = register_address[5:2];
    assign centre_read = centre[7*lane_select +: 7];
    assign edge_low_read = centre_read - distance_low[7*lane_select +: 7];
    assign edge_high_read = centre_read + distance_high[7*lane_select +: 7];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            register_read_data <= '0;
        else if (register_address >= 8'h40 && register_address < 8'h80) begin
            case (register_address[1:0])
                2'd0: register_read_data <= {trim_b[6*lane_select +: 6], trim_a[6*lane_select +: 6],
                                             word_offset[4*lane_select +: 4], failed[lane_select],
                                             lost[lane_select], step_timeout[lane_select],
                                             no_inverted[lane_select], sweep_fail[lane_select],
                                             range_b[lane_select], range_a[lane_select],
                                             not_idle[lane_select], tracking[lane_select],
                                             tracking_code[7*lane_select +: 7]};
                2'd1: register_read_data <= {1'b0, spacing[7*lane_select +: 7], 1'b0, edge_high_read,
                                             1'b0, edge_low_read, 1'b0, centre_read};
                2'd2: register_read_data <= {12'd0, jump_count[4*lane_select +: 4], window_count};
                default: register_read_data <= {16'd0, check_errors[16*lane_select +: 16]};
            endcase
        end else if (register_address >= 8'hC0 && register_address < 8'hD0)
            register_read_data <= checked[register_address[3:0]] ? {lane_words, 4'd0} : 32'd0;
        else if (register_address >= 8'hD0 && register_address < 8'hE0)
            register_read_data <= {23'd0, range_coarse[register_address[3:0]], 3'd0,
                                   coarse[5*register_address[3:0] +: 5]};
        else
            case (register_address)
                8'h00: register_read_data <= IDENTITY;
                8'h02: register_read_data <= {29'd0, link_mode};
                8'h03: register_read_data <= {timeouts, 5'd0, fifo_error, step == STEP_FAIL, link_not_idle,
                                              trained, request, step};
                8'h04: register_read_data <= {{(32-LANES){1'b0}}, lane_enable};
                8'h05: register_read_data <= {tracking, failed};
                8'h06: register_read_data <= {8'd0, timeout};
                8'h07: register_read_data <= {2'd0, gap_limit, 2'd0, mid_limit, cal_words, cal_settle};
                8'h08: register_read_data <= {1'b0, min_width, 4'd0, width_tolerance, sweep_words, sweep_settle};
                8'h09: register_read_data <= period;
                8'h0A: register_read_data <= {3'd0, probe_words, probe_settle, window_align_words, window_prbs_words};
                8'h0B: register_read_data <= {8'd0, retry_limit, 1'b0, end_margin, hysteresis};
                8'h0C: register_read_data <= {31'd0, check_long};
                8'h0D: register_read_data <= {8'd0, step_settle, retry_words};
                8'h81: register_read_data <= {3'd0, scan_step, 2'd0, scan_last, 2'd0, scan_first, 4'd0, scan_lane};
                8'h82: register_read_data <= scan_row;
                8'h83: register_read_data <= scan_edges;
                default: register_read_data <= '0;
            endcase
endmodule
