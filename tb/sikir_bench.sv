// Logic bench: sikir_tx and sikir_rx with a lane model per lane between them,
// every decision computed from the model tables with noise.
`timescale 1ns / 1ps

module sikir_bench;
    localparam int LANES = `ifdef SIKIR_LANES `SIKIR_LANES `else 16 `endif;
    localparam int MAX_PHASES = 1024;
    localparam int MAX_CURSORS = 16;
    localparam int HISTORY = 256;
    localparam int DELAY_BITS = 96;
    localparam int NOISE_POINTS = 65536;
    localparam int CLOCK_LEFT = 7;
    localparam int CLOCK_RIGHT = 8;
    // words that a whole training may take: 16 lanes through one shared engine
    localparam int TRAINING_WORDS = 500000;

    // Drawn offsets at the StrongARM input, rms: the preamplifier's, shared by a lane's
    // two slicers, and each slicer's own (integrator and StrongARM). Draws are clipped to
    // the given share of the coarse and fine ranges.
    localparam real SHARED_OFFSET_MV = 19.0;
    localparam real SLICER_OFFSET_MV = 16.6;
    localparam real SHARED_REACH = 0.8;
    localparam real SLICER_REACH = 0.6;

    // Each lane's word clock is the forwarded clock through the lane's deskew line, so
    // it moves with the code by the model's delay per code, and with drift. It runs
    // CLOCK_LEAD_NS after the forwarded clock's edge, which keeps it late at the fast end
    // of drift. A period shrinks by CLOCK_STEP_NS at most: a larger move earlier takes
    // more than one edge.
    localparam real CLOCK_LEAD_NS = 2.0;
    localparam real CLOCK_STEP_NS = 2.4;

    // clocks: transmit 100 and 200 MHz, receive logic clock, forwarded clock and word clocks
    logic tx_clock = 0, tx_serial_clock = 0, rx_clock = 0, forwarded_clock = 0;
    wire [LANES-1:0] demux_clock;
    logic reset_n = 0;

    always #2.5 tx_serial_clock = ~tx_serial_clock;
    always @(posedge tx_serial_clock) tx_clock <= ~tx_clock;
    initial begin
        #3.3;
        forever #5 rx_clock = ~rx_clock;
    end
    initial begin
        #1.3;
        forever #2.5 forwarded_clock = ~forwarded_clock;
    end

    // transmit die
    logic        tx_write = 0;
    logic [7:0]  tx_address = 0;
    logic [31:0] tx_write_data = 0;
    logic [31:0] tx_read_data;
    logic [16*LANES-1:0] tx_payload = 0;
    logic        tx_payload_ready;
    logic [8*LANES-1:0] serial_data;
    logic [LANES-1:0] driver_enable;
    logic [2*LANES-1:0] driver_code;
    logic        tx_window;

    sikir_tx #(.LANES(LANES)) transmit (
        .clock(tx_clock), .clock_serial(tx_serial_clock), .reset_n(reset_n),
        .register_write(tx_write), .register_address(tx_address),
        .register_write_data(tx_write_data), .register_read_data(tx_read_data),
        .payload(tx_payload), .payload_ready(tx_payload_ready),
        .serial_data(serial_data), .driver_enable(driver_enable),
        .driver_code(driver_code), .window_open(tx_window)
    );

    // receive die
    logic        rx_write = 0;
    logic [7:0]  rx_address = 0;
    logic [31:0] rx_write_data = 0;
    logic [31:0] rx_read_data;
    logic [8*LANES-1:0] demux_word = 0;
    logic [7*LANES-1:0] deskew_code;
    logic [6*LANES-1:0] trim_a, trim_b;
    logic [5*LANES-1:0] coarse;
    logic [16*LANES-1:0] rx_payload;
    logic [LANES-1:0] rx_payload_valid;
    logic        rx_trained;

    sikir_rx #(.LANES(LANES)) receive (
        .clock(rx_clock), .reset_n(reset_n),
        .register_write(rx_write), .register_address(rx_address),
        .register_write_data(rx_write_data), .register_read_data(rx_read_data),
        .demux_clock(demux_clock), .demux_word(demux_word),
        .deskew_code(deskew_code), .trim_a(trim_a), .trim_b(trim_b), .coarse(coarse),
        .payload(rx_payload), .payload_valid(rx_payload_valid), .trained(rx_trained)
    );

    // model tables
    real ui_ps, noise_mv, phase_step;
    int  phases, cursors, cursor_first;
    real cursor_mv [MAX_PHASES][MAX_CURSORS];
    real neighbour_mv [MAX_PHASES][MAX_CURSORS];
    real clock_mv [MAX_PHASES];
    real offset_mv [2];
    real trim_mv [63];
    real coarse_mv [31];
    real code_delay_ps [128];
    real code0_phase_ps;
    real path_fast, path_nominal, path_slow;
    int  noise_uv [NOISE_POINTS];
    int  noise_held_uv [NOISE_POINTS];
    int  prbs7_reference [254];
    int  prbs15_reference [512];

    // lanes
    real skew_ps [LANES];
    real shared_mv [LANES];
    real own_mv [LANES][2];
    real lane_offset_mv [LANES][2];
    int  word_shift [LANES];
    bit  stuck [LANES];
    bit  modelled [LANES];
    real drift_ps = 0;
    real lane_gain [LANES];
    int  slip_chance = 0;
    int  slips = 0;

    int  lane_cursor_uv [LANES][MAX_CURSORS];
    int  lane_neighbour_uv [LANES][MAX_CURSORS];
    int  lane_clock_uv [LANES];
    int  lane_whole [LANES];
    int  cached_code [LANES];
    real cached_drift [LANES];

    byte sent [LANES][HISTORY];
    int  transmit_position = 0;
    int  receive_position [LANES];
    real clock_phase_ps [LANES];
    real clock_creep_ps [LANES];
    int unsigned random_state = 1;

    int  failures = 0;
    string case_name;
    int  trace_file = 0;
    int  cycle = 0;

    always @(posedge rx_clock) cycle <= cycle + 1;

    task automatic fail(input string text);
        failures++;
        $fwrite(32'h8000_0002, "FAIL %s: %s\n", case_name, text);
    endtask

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic real uniform();
        return real'(next_random() >> 8) / 16777216.0;
    endfunction

    function automatic real gaussian();
        return real'(noise_uv[next_random() & (NOISE_POINTS - 1)]) / 1000.0;
    endfunction

    // read the tables that sikir/logic.py wrote
    task automatic read_tables(input string path);
        int file, count, value_int;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no table file %s", path);
        count = $fscanf(file, "%f %f %d %d %d", ui_ps, noise_mv, phases, cursors, cursor_first);
        if (count != 5 || phases > MAX_PHASES || cursors > MAX_CURSORS)
            $fatal(1, "bad table header in %s", path);
        for (int p = 0; p < phases; p++) begin
            count = $fscanf(file, "%f", value);
            if (p == 1) phase_step = value;
        end
        for (int p = 0; p < phases; p++)
            for (int k = 0; k < cursors; k++) begin count = $fscanf(file, "%f", value); cursor_mv[p][k] = value; end
        for (int p = 0; p < phases; p++)
            for (int k = 0; k < cursors; k++) begin count = $fscanf(file, "%f", value); neighbour_mv[p][k] = value; end
        for (int p = 0; p < phases; p++) begin count = $fscanf(file, "%f", value); clock_mv[p] = value; end
        begin count = $fscanf(file, "%f", value); offset_mv[0] = value; end
        begin count = $fscanf(file, "%f", value); offset_mv[1] = value; end
        for (int t = 0; t < 63; t++) begin count = $fscanf(file, "%f", value); trim_mv[t] = value; end
        for (int t = 0; t < 31; t++) begin count = $fscanf(file, "%f", value); coarse_mv[t] = value; end
        for (int c = 0; c < 128; c++) begin count = $fscanf(file, "%f", value); code_delay_ps[c] = value; end
        count = $fscanf(file, "%f %f %f %f", code0_phase_ps, path_fast, path_nominal, path_slow);
        if (count != 4) $fatal(1, "table file %s ends early", path);
        $fclose(file);

        file = $fopen("noise.txt", "r");
        if (file == 0) $fatal(1, "no noise.txt");
        for (int n = 0; n < NOISE_POINTS; n++) begin
            count = $fscanf(file, "%d", value_int);
            noise_uv[n] = value_int;
            noise_held_uv[n] = int'(real'(value_int) * noise_mv);
        end
        $fclose(file);

        file = $fopen("prbs.txt", "r");
        if (file == 0) $fatal(1, "no prbs.txt");
        for (int n = 0; n < 254; n++) begin count = $fscanf(file, "%d", value_int); prbs7_reference[n] = value_int; end
        for (int n = 0; n < 512; n++) begin count = $fscanf(file, "%d", value_int); prbs15_reference[n] = value_int; end
        if (count != 1) $fatal(1, "prbs.txt ends early");
        $fclose(file);
    endtask

    // cursors at the lane's phase, linear between table points
    function automatic void set_phase(input int lane, input int code, input real drift);
        real phi, f, position, fraction, low, high;
        int whole, index;
        phi = code0_phase_ps + code_delay_ps[code] + skew_ps[lane] + drift;
        whole = $floor(phi / ui_ps);
        f = phi - whole * ui_ps;
        position = f / phase_step;
        index = $floor(position);
        fraction = position - index;
        if (index >= phases) begin
            index = phases - 1;
            fraction = 1.0;
        end
        for (int k = 0; k < cursors; k++) begin
            low = cursor_mv[index][k];
            // past the last point: the next bit at phase 0
            high = index + 1 < phases ? cursor_mv[index + 1][k] : (k + 1 < cursors ? cursor_mv[0][k + 1] : 0.0);
            lane_cursor_uv[lane][k] = int'(1000.0 * lane_gain[lane] * (low + fraction * (high - low)));
            low = neighbour_mv[index][k];
            high = index + 1 < phases ? neighbour_mv[index + 1][k] : (k + 1 < cursors ? neighbour_mv[0][k + 1] : 0.0);
            lane_neighbour_uv[lane][k] = int'(1000.0 * (low + fraction * (high - low)));
        end
        low = clock_mv[index];
        high = index + 1 < phases ? clock_mv[index + 1] : clock_mv[0];
        lane_clock_uv[lane] = (lane == CLOCK_LEFT || lane == CLOCK_RIGHT) ? int'(1000.0 * (low + fraction * (high - low))) : 0;
        lane_whole[lane] = whole;
        cached_code[lane] = code;
        cached_drift[lane] = drift;
    endfunction

    function automatic int trim_value(input logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    function automatic int coarse_value(input logic [4:0] code);
        return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
    endfunction

    // offset that a lane's codes add to one slicer's held value
    function automatic real code_offset_mv(input int lane, input int side);
        return coarse_mv[coarse_value(coarse[5*lane +: 5]) + 15]
               + trim_mv[trim_value(side == 0 ? trim_a[6*lane +: 6] : trim_b[6*lane +: 6]) + 31];
    endfunction

    function automatic int lane_code(input int lane);
        return int'(deskew_code[7*lane +: 7]);
    endfunction

    // transmit side: eight bits a 200 MHz edge, d0 first
    always @(posedge tx_serial_clock) begin
        for (int lane = 0; lane < LANES; lane++)
            for (int t = 0; t < 8; t++)
                sent[lane][(transmit_position + t) & (HISTORY - 1)] =
                    !driver_enable[lane] ? 8'sd0 : (serial_data[8*lane + t] ? 8'sd1 : -8'sd1);
        transmit_position += 8;
    end

    // receive side: eight decisions on each edge of the lane's word clock, slicer A on
    // even slots; the lane's FIFO takes the word at the next edge
    logic [7:0] next_word [LANES];

    task automatic decide(input int lane);
        logic [7:0] word;
        int code, left, right;
        int offset_uv [2];
        word = '0;
        if (modelled[lane] && !stuck[lane]) begin
            code = lane_code(lane);
            if (code != cached_code[lane] || drift_ps != cached_drift[lane]) begin
                // a code step may slip the lane's divider by a bit
                if (slip_chance > 0 && code != cached_code[lane] && cached_code[lane] >= 0
                    && next_random() % slip_chance == 0 && word_shift[lane] < 40) begin
                    word_shift[lane]++;
                    slips++;
                end
                set_phase(lane, code, drift_ps);
            end
            // codes hold for the whole word
            for (int side = 0; side < 2; side++)
                offset_uv[side] = lane_clock_uv[lane]
                                  + int'(1000.0 * (lane_offset_mv[lane][side] + code_offset_mv(lane, side)));
            left = lane == CLOCK_RIGHT ? -1 : lane - 1;
            right = lane == CLOCK_LEFT || lane == LANES - 1 ? -1 : lane + 1;
            for (int t = 0; t < 8; t++) begin
                int slot, bit_index, held;
                slot = receive_position[lane] + t;
                bit_index = slot - DELAY_BITS - word_shift[lane] + lane_whole[lane];
                held = offset_uv[slot & 1];
                for (int k = 0; k < cursors; k++) begin
                    int n;
                    n = (bit_index - (cursor_first + k)) & (HISTORY - 1);
                    held += lane_cursor_uv[lane][k] * int'(sent[lane][n]);
                    if (left >= 0) held += lane_neighbour_uv[lane][k] * int'(sent[left][n]);
                    if (right >= 0) held += lane_neighbour_uv[lane][k] * int'(sent[right][n]);
                end
                held += noise_held_uv[next_random() & (NOISE_POINTS - 1)];
                word[t] = held > 0;
            end
        end
        next_word[lane] = word;
        receive_position[lane] += 8;
    endtask

    // A word clock rises on odd picoseconds and falls with the forwarded clock's next
    // edge (even picoseconds, every 2.5 ns from 1.3 ns), which comes before its next
    // rise 2.6 ns or more later; only its rises count. Every other event of the bench
    // lies at 0 (transmit clocks), 0.1 (pattern check), 0.8 (logic clock) or 1.3 ns
    // (forwarded clock) of each 2.5 ns. A rise is made 1 ps after the last of them
    // before its own time, so every flop and process sees the same order of edges
    // and the lanes that rise between the same two events share one time step; their
    // words are decided in the order of their own times, the lower lane on a tie.
    localparam longint EVENT_PERIOD_PS = 2500;
    logic [LANES-1:0] word_clock = '0;
    assign demux_clock = word_clock;

    function automatic longint event_step_ps(input longint time_ps);
        longint phase;
        phase = time_ps % EVENT_PERIOD_PS;
        return time_ps - phase + (phase > 1300 ? 1300 : phase > 800 ? 800 : phase > 100 ? 100 : 0) + 1;
    endfunction

    initial begin
        real target;
        longint rise_ps [LANES], step_at_ps [LANES], fall_ps [LANES], delay_ps [LANES];
        longint now_ps, next_ps, step_ps;
        bit running [LANES];
        int lane;
        for (int g = 0; g < LANES; g++) begin
            delay_ps[g] = longint'(1000.0 * CLOCK_LEAD_NS) | 1;
            rise_ps[g] = 1300 + delay_ps[g];
            step_at_ps[g] = event_step_ps(rise_ps[g]);
            running[g] = 1;
            next_word[g] = '0;
        end
        now_ps = 0;
        forever begin
            next_ps = -1;
            for (int g = 0; g < LANES; g++)
                if (running[g]) begin
                    longint due;
                    due = word_clock[g] ? fall_ps[g] : step_at_ps[g];
                    if (next_ps < 0 || due < next_ps) next_ps = due;
                end
            // a lane left out of a case keeps no clock (no case brings one back)
            if (next_ps < 0) break;
            #((next_ps - now_ps) / 1000.0);
            now_ps = next_ps;
            for (int g = 0; g < LANES; g++)
                if (running[g] && word_clock[g] && fall_ps[g] == now_ps) begin
                    word_clock[g] = 1'b0;
                    target = 1000.0 * CLOCK_LEAD_NS + code_delay_ps[lane_code(g)] - code_delay_ps[0] + drift_ps
                             + clock_phase_ps[g] - clock_creep_ps[g];
                    step_ps = 2 * longint'((target - delay_ps[g]) / 2.0);
                    if (step_ps < -longint'(1000.0 * CLOCK_STEP_NS)) step_ps = -longint'(1000.0 * CLOCK_STEP_NS);
                    delay_ps[g] += step_ps;
                    rise_ps[g] += 5000 + step_ps;
                    step_at_ps[g] = event_step_ps(rise_ps[g]);
                end
            do begin
                lane = -1;
                for (int g = 0; g < LANES; g++)
                    if (running[g] && !word_clock[g] && step_at_ps[g] == now_ps
                        && (lane < 0 || rise_ps[g] < rise_ps[lane]))
                        lane = g;
                if (lane >= 0) begin
                    if (!modelled[lane]) running[lane] = 0;
                    else begin
                        demux_word[8*lane +: 8] = next_word[lane];
                        word_clock[lane] = 1'b1;
                        fall_ps[lane] = 1300 + 2500 * ((rise_ps[lane] - 1300) / 2500 + 1);
                        decide(lane);
                    end
                end
            end while (lane >= 0);
        end
    end

    // register access
    task automatic tx_register(input logic [7:0] address, input logic [31:0] data);
        @(negedge tx_clock);
        tx_address = address;
        tx_write_data = data;
        tx_write = 1;
        @(negedge tx_clock);
        tx_write = 0;
    endtask

    task automatic rx_register(input logic [7:0] address, input logic [31:0] data);
        @(negedge rx_clock);
        rx_address = address;
        rx_write_data = data;
        rx_write = 1;
        @(negedge rx_clock);
        rx_write = 0;
    endtask

    task automatic rx_read(input logic [7:0] address, output logic [31:0] data);
        @(negedge rx_clock);
        rx_address = address;
        @(negedge rx_clock);
        @(negedge rx_clock);
        data = rx_read_data;
    endtask

    task automatic wait_words(input int words);
        repeat (words) @(posedge rx_clock);
    endtask

    // payload: word i of lane l is (i * 40503 + l * 1234) mod 2^16
    int send_index = 0;
    int expect_index [LANES];
    bit expect_locked [LANES];
    int received [LANES];
    int mismatches [LANES];
    bit checking_payload = 0;

    function automatic logic [15:0] payload_word(input int lane, input int index);
        return 16'(index * 40503 + lane * 1234);
    endfunction

    always @(posedge tx_clock) begin
        if (tx_payload_ready) send_index <= send_index + 1;
        for (int lane = 0; lane < LANES; lane++)
            tx_payload[16*lane +: 16] <= payload_word(lane, tx_payload_ready ? send_index + 1 : send_index);
    end

    always @(posedge rx_clock)
        if (checking_payload)
            for (int lane = 0; lane < LANES; lane++)
                if (rx_payload_valid[lane] && modelled[lane]) begin
                    logic [15:0] word;
                    word = rx_payload[16*lane +: 16];
                    if (!expect_locked[lane]) begin
                        // inverse of 40503 modulo 2^16 is 30599
                        expect_index[lane] = int'(16'((word - 16'(lane * 1234)) * 16'd30599));
                        expect_locked[lane] = 1;
                    end else if (word != payload_word(lane, expect_index[lane])) begin
                        mismatches[lane]++;
                        expect_index[lane] = int'(16'((word - 16'(lane * 1234)) * 16'd30599));
                    end
                    expect_index[lane]++;
                    received[lane]++;
                end

    // trace of codes
    int last_traced [LANES];
    always @(posedge rx_clock)
        if (trace_file != 0)
            for (int lane = 0; lane < LANES; lane++)
                if (modelled[lane] && lane_code(lane) != last_traced[lane]) begin
                    $fwrite(trace_file, "%0d %0d %0d %0.2f\n", cycle, lane, lane_code(lane), drift_ps);
                    last_traced[lane] = lane_code(lane);
                end

    // ideal eye: worst case over every pattern of own and neighbour bits
    function automatic int ideal_class(input int lane, input int code, input real drift);
        int worst, best_true, best_inverted, others, neighbours, residual, threshold, data_neighbours;
        set_phase(lane, code, drift);
        data_neighbours = (lane == 0 || lane == LANES - 1 || lane == CLOCK_LEFT || lane == CLOCK_RIGHT) ? 1 : 2;
        others = 0;
        neighbours = 0;
        for (int k = 0; k < cursors; k++) begin
            others += lane_cursor_uv[lane][k] < 0 ? -lane_cursor_uv[lane][k] : lane_cursor_uv[lane][k];
            neighbours += data_neighbours * (lane_neighbour_uv[lane][k] < 0 ? -lane_neighbour_uv[lane][k] : lane_neighbour_uv[lane][k]);
        end
        residual = 0;
        for (int side = 0; side < 2; side++) begin
            int value;
            value = lane_clock_uv[lane] + int'(1000.0 * (lane_offset_mv[lane][side] + code_offset_mv(lane, side)));
            if (value < 0) value = -value;
            if (value > residual) residual = value;
        end
        threshold = int'(3000.0 * noise_mv);
        best_true = -1000000;
        best_inverted = -1000000;
        for (int k = 0; k < cursors; k++) begin
            int main;
            main = lane_cursor_uv[lane][k] < 0 ? -lane_cursor_uv[lane][k] : lane_cursor_uv[lane][k];
            worst = 2 * main - others - neighbours - residual;
            if (lane_cursor_uv[lane][k] > 0 && worst > best_true) best_true = worst;
            if (lane_cursor_uv[lane][k] < 0 && worst > best_inverted) best_inverted = worst;
        end
        cached_code[lane] = -1;
        if (best_true > threshold) return 1;
        if (best_inverted > threshold) return -1;
        return 0;
    endfunction

    // the ideal run of open codes around a code, or width 0; one call of ideal_class,
    // since Verilator copies a function's body wherever it is called
    task automatic ideal_run(input int lane, input int code, input real drift, output int low, output int high);
        int c, direction;
        bit open;
        low = code;
        high = code - 1;
        c = code;
        direction = 0;
        forever begin
            open = c >= 0 && c <= 127 && ideal_class(lane, c, drift) == 1;
            if (direction == 0) begin
                if (!open) return;
                high = code;
                direction = -1;
                c = code - 1;
            end else if (direction < 0) begin
                if (open) begin
                    low = c;
                    c--;
                end else begin
                    direction = 1;
                    c = high + 1;
                end
            end else begin
                if (!open) return;
                high = c;
                c++;
            end
        end
    endtask

    // widest run of open codes that neither end of the range cuts
    function automatic int widest_whole_eye(input int classes [128]);
        int widest, start;
        widest = 0;
        start = -1;
        for (int c = 0; c <= 128; c++) begin
            bit open;
            open = c < 128 && classes[c] == 1;
            if (open && start < 0) start = c;
            if (!open && start >= 0) begin
                if (start > 0 && c - 1 < 127 && c - start > widest) widest = c - start;
                start = -1;
            end
        end
        return widest;
    endfunction

    // software: answer the sequencer's requests until traffic or failure
    int tx_mode = 0;
    bit leave_data_on = 0;
    int stuck_from_sweep = -1;
    bit saw_not_idle = 0;
    int idle_before_traffic = 0;
    logic [15:0] tracking_before_traffic = 0;
    int miss_first_start = -1;

    task automatic set_tx_mode(input int mode);
        tx_register(8'h01, mode);
        tx_mode = mode;
        if (mode == 1 && stuck_from_sweep >= 0) stuck[stuck_from_sweep] = 1;
    endtask

    // Each call of a task gets its own copy of the body in Verilator, so training, the
    // checks of a lane and the margin scan run in a process each, which a call starts
    // and waits for; each starts with a register access, which waits for a clock edge
    int  served_limit, served_step, served_lane;
    real served_drift;
    bit  served_spacing, served_trim;
    bit  training = 0, checking = 0;
    event training_request, check_request;

    task automatic run_training(input int limit_words, output int final_step);
        served_limit = limit_words;
        training = 1;
        -> training_request;
        wait (!training);
        final_step = served_step;
    endtask

    initial forever begin
        @(training_request);
        train_once(served_limit, served_step);
        training = 0;
    end

    task automatic train_once(input int limit_words, output int final_step);
        logic [31:0] status;
        int request, step, started;
        rx_register(8'h02, 0);
        if (!leave_data_on) set_tx_mode(0);
        rx_register(8'h01, 1);
        started = cycle;
        for (int waited = 0; waited < limit_words; waited += 16) begin
            wait_words(16);
            rx_read(8'h03, status);
            step = int'(status[3:0]);
            request = int'(status[6:4]);
            if (status[8]) saw_not_idle = 1;
            if (step == 11 || step == 13) begin
                final_step = step;
                $display("training_words %0d step %0d", cycle - started, step);
                return;
            end
            if (leave_data_on && saw_not_idle) leave_data_on = 0;
            if (request != tx_mode && !(leave_data_on && request == 0)) begin
                if (request == 4 && idle_before_traffic > 0) begin
                    // slow software: the receiver waits for the start word while the transmitter idles
                    wait_words(idle_before_traffic);
                    rx_read(8'h05, status);
                    tracking_before_traffic = status[31:16];
                    idle_before_traffic = 0;
                end
                set_tx_mode(request);
                if (request != 4) rx_register(8'h02, request);
                if (request == 4 && miss_first_start >= 0) begin
                    // the lane misses the first alignment words and start word
                    stuck[miss_first_start] = 1;
                    wait_words(40);
                    stuck[miss_first_start] = 0;
                    miss_first_start = -1;
                end
            end else if (leave_data_on && request == 0) begin
                // software forgot the transmitter: the link is not idle
                if (tx_mode != 1) set_tx_mode(1);
                rx_register(8'h02, 0);
            end
        end
        final_step = -1;
    endtask

    // bench settings shared by both dies
    task automatic configure(input int period);
        tx_register(8'h04, period);
        rx_register(8'h09, period);
    endtask

    // smaller end of the trim range
    function automatic real trim_span();
        real low, high;
        low = trim_mv[0] < 0 ? -trim_mv[0] : trim_mv[0];
        high = trim_mv[62] < 0 ? -trim_mv[62] : trim_mv[62];
        return low < high ? low : high;
    endfunction

    // smaller end of the coarse range
    function automatic real coarse_span();
        real low, high;
        low = coarse_mv[0] < 0 ? -coarse_mv[0] : coarse_mv[0];
        high = coarse_mv[30] < 0 ? -coarse_mv[30] : coarse_mv[30];
        return low < high ? low : high;
    endfunction

    function automatic real clipped(input real value, input real limit);
        if (limit < 0.0) limit = 0.0;
        return value > limit ? limit : value < -limit ? -limit : value;
    endfunction

    function automatic real clock_peak();
        real peak;
        peak = 0.0;
        for (int p = 0; p < phases; p++) begin
            if (clock_mv[p] > peak) peak = clock_mv[p];
            if (-clock_mv[p] > peak) peak = -clock_mv[p];
        end
        return peak;
    endfunction

    // draw lanes
    task automatic draw_lanes(input bit drawn);
        int order [LANES];
        for (int lane = 0; lane < LANES; lane++) order[lane] = lane;
        for (int lane = LANES - 1; lane > 0; lane--) begin
            int other, keep;
            other = int'(next_random() % (lane + 1));
            keep = order[lane];
            order[lane] = order[other];
            order[other] = keep;
        end
        for (int lane = 0; lane < LANES; lane++) begin
            modelled[lane] = 1;
            stuck[lane] = 0;
            lane_gain[lane] = 1.0;
            cached_code[lane] = -1;
            last_traced[lane] = -1;
            // skews spread over a whole UI, every starting offset once
            skew_ps[lane] = drawn ? ui_ps * (lane + uniform()) / LANES : 0.0;
            word_shift[lane] = drawn ? order[lane] : 0;
            // beside the clock coil its offset takes part of the coarse range
            shared_mv[lane] = drawn ? clipped(SHARED_OFFSET_MV * gaussian(), SHARED_REACH * coarse_span()
                                              - (lane == CLOCK_LEFT || lane == CLOCK_RIGHT ? clock_peak() : 0.0))
                                    : 0.0;
            for (int side = 0; side < 2; side++) begin
                own_mv[lane][side] = drawn ? clipped(SLICER_OFFSET_MV * gaussian(), SLICER_REACH * trim_span()) : 0.0;
                lane_offset_mv[lane][side] = offset_mv[side] + shared_mv[lane] + own_mv[lane][side];
            end
        end
        // the shuffle of skews keeps neighbours unrelated
        for (int lane = LANES - 1; lane > 0; lane--) begin
            int other;
            real keep;
            other = int'(next_random() % (lane + 1));
            keep = skew_ps[lane];
            skew_ps[lane] = skew_ps[other];
            skew_ps[other] = keep;
        end
    endtask

    // checks of one trained lane
    task automatic check_lane(input int lane, input real drift, input bit check_spacing = 1,
                              input bit check_trim = 0);
        served_lane = lane;
        served_drift = drift;
        served_spacing = check_spacing;
        served_trim = check_trim;
        checking = 1;
        -> check_request;
        wait (!checking);
    endtask

    initial forever begin
        @(check_request);
        check_once(served_lane, served_drift, served_spacing, served_trim);
        checking = 0;
    end

    task automatic check_once(input int lane, input real drift, input bit check_spacing, input bit check_trim);
        logic [31:0] status, eye;
        int code, low, high, widest, width, centre, tolerance, spacing_found;
        int classes [128];
        rx_read(8'h40 + 4 * lane, status);
        rx_read(8'h41 + 4 * lane, eye);
        code = int'(status[6:0]);
        if (!status[7] || status[15]) begin
            fail($sformatf("lane %0d not running (status %h)", lane, status));
            return;
        end
        // the ideal eye at every code, worked out once
        for (int c = 0; c < 128; c++) classes[c] = ideal_class(lane, c, drift);
        low = code;
        high = code - 1;
        if (classes[code] == 1) begin
            high = code;
            while (low > 0 && classes[low - 1] == 1) low--;
            while (high < 127 && classes[high + 1] == 1) high++;
        end
        width = high - low + 1;
        if (width <= 0) begin
            fail($sformatf("lane %0d code %0d is outside every open eye", lane, code));
            return;
        end
        centre = (low + high) / 2;
        tolerance = width / 5 > 2 ? width / 5 : 2;
        if (low == 0 || high == 127) begin
            // an eye cut by the end of the range: room from its inner edge
            int whole, room;
            whole = widest_whole_eye(classes);
            tolerance = whole / 5 > 2 ? whole / 5 : 2;
            room = low == 0 ? high - code : code - low;
            if (low == 0 && high == 127 || room < whole / 2 - tolerance)
                fail($sformatf("lane %0d code %0d has %0d codes to the inner edge of its eye %0d..%0d",
                               lane, code, room, low, high));
        end else if (code - centre > tolerance || centre - code > tolerance)
            fail($sformatf("lane %0d code %0d is %0d codes from the centre of its eye %0d..%0d",
                           lane, code, code - centre, low, high));
        // residual offset after the re-trim, at the phase it was made, within the
        // larger of the two fine steps beside the code taken
        for (int side = 0; side < 2 && check_trim; side++) begin
            real residual, step_mv, below, above;
            int index;
            set_phase(lane, code, drift);
            residual = lane_offset_mv[lane][side] + lane_clock_uv[lane] / 1000.0 + code_offset_mv(lane, side);
            index = trim_value(side == 0 ? trim_a[6*lane +: 6] : trim_b[6*lane +: 6]) + 31;
            below = index > 0 ? trim_mv[index] - trim_mv[index - 1] : 0.0;
            above = index < 62 ? trim_mv[index + 1] - trim_mv[index] : 0.0;
            if (below < 0.0) below = -below;
            if (above < 0.0) above = -above;
            step_mv = below > above ? below : above;
            cached_code[lane] = -1;
            if (residual > step_mv || residual < -step_mv)
                fail($sformatf("lane %0d slicer %s residual offset %0.2f mV after trim (coarse %0d, trim %0d, fine step %0.2f mV)",
                               lane, side ? "B" : "A", residual, coarse_value(coarse[5*lane +: 5]), index - 31, step_mv));
        end
        // spacing to the nearest inverted eye
        spacing_found = int'(eye[30:24]);
        begin
            int best;
            best = 1000;
            for (int c = 0; c < 128; c++)
                if (classes[c] == -1) begin
                    int start;
                    start = c;
                    while (c < 127 && classes[c + 1] == -1) c++;
                    if (start > 0 && c < 127) begin
                        int distance;
                        distance = (start + c) / 2 - centre;
                        if (distance < 0) distance = -distance;
                        if (distance < best) best = distance;
                    end
                end
            // beside the clock coil the fixed offset moves the inverted eye's edges unevenly
            if (check_spacing && lane != CLOCK_LEFT && lane != CLOCK_RIGHT && best < 1000
                && (spacing_found - best > 3 || best - spacing_found > 3))
                fail($sformatf("lane %0d spacing %0d codes, ideal %0d", lane, spacing_found, best));
        end
    endtask

    // margin scan of one lane as software runs it, one row at a time
    localparam int SCAN_ROWS = 64;
    int scan_rows;
    int scan_offset [SCAN_ROWS], scan_low [SCAN_ROWS], scan_high [SCAN_ROWS], scan_width [SCAN_ROWS];
    int scan_trim_a [SCAN_ROWS], scan_trim_b [SCAN_ROWS], scan_ideal_low [SCAN_ROWS], scan_ideal_high [SCAN_ROWS];
    bit scan_clipped [SCAN_ROWS], scan_closed [SCAN_ROWS], scan_open [SCAN_ROWS];
    int scan_trained;
    string corner;

    function automatic int saturated(input int value);
        return value > 31 ? 31 : value < -31 ? -31 : value;
    endfunction

    // margin scan, in one process
    int  served_scan_lane, served_first, served_last, served_step_size, served_stop_after;
    bit  scanning = 0;
    event scan_request;

    task automatic run_scan(input int lane, input int first, input int last, input int step_size,
                            input int stop_after = 0);
        served_scan_lane = lane;
        served_first = first;
        served_last = last;
        served_step_size = step_size;
        served_stop_after = stop_after;
        scanning = 1;
        -> scan_request;
        wait (!scanning);
    endtask

    initial forever begin
        @(scan_request);
        scan_once(served_scan_lane, served_first, served_last, served_step_size, served_stop_after);
        scanning = 0;
    end

    task automatic scan_once(input int lane, input int first, input int last, input int step_size,
                             input int stop_after);
        logic [31:0] status, value, edges;
        int trained_a, trained_b, trained_code, waited;
        bit done;
        scan_rows = 0;
        rx_read(8'h40 + 4 * lane, status);
        trained_code = int'(status[6:0]);
        trained_a = trim_value(status[25:20]);
        trained_b = trim_value(status[31:26]);
        rx_register(8'h81, {3'd0, 5'(step_size), 2'd0, 6'(last), 2'd0, 6'(first), 4'd0, 4'(lane)});
        rx_register(8'h01, 32'h10);
        // the sequencer holds tracking and asks for PRBS7
        for (waited = 0; waited < 4000; waited += 16) begin
            wait_words(16);
            rx_read(8'h03, value);
            if (value[3:0] == 14 && value[6:4] == 1) break;
        end
        if (value[3:0] != 14 || value[6:4] != 1) begin
            fail($sformatf("margin scan: status %h, not step 14 asking for PRBS7", value));
            return;
        end
        checking_payload = 0;
        set_tx_mode(1);
        rx_register(8'h02, 1);
        done = 0;
        for (waited = 0; waited < 2000000 && !done; waited += 64) begin
            wait_words(64);
            rx_read(8'h82, value);
            done = value[22];
            if (done || !value[20]) continue;
            if (scan_rows == SCAN_ROWS) begin
                fail("margin scan: more rows than asked for");
                break;
            end
            rx_read(8'h83, edges);
            scan_offset[scan_rows] = int'($signed(value[5:0]));
            scan_trim_a[scan_rows] = trim_value(value[11:6]);
            scan_trim_b[scan_rows] = trim_value(value[17:12]);
            scan_clipped[scan_rows] = value[18];
            scan_closed[scan_rows] = value[19];
            scan_low[scan_rows] = value[19] ? -1 : int'(edges[6:0]);
            scan_high[scan_rows] = value[19] ? -1 : int'(edges[14:8]);
            scan_width[scan_rows] = value[19] ? 0 : int'(edges[30:24]);
            scan_trained = int'(edges[22:16]);
            if (!value[21]) fail("margin scan: a row is ready but the scan is not running");
            if (trim_value(trim_a[6*lane +: 6]) != scan_trim_a[scan_rows]
                || trim_value(trim_b[6*lane +: 6]) != scan_trim_b[scan_rows])
                fail($sformatf("margin scan row %0d: trims %0d and %0d applied, row says %0d and %0d", scan_offset[scan_rows],
                               trim_value(trim_a[6*lane +: 6]), trim_value(trim_b[6*lane +: 6]),
                               scan_trim_a[scan_rows], scan_trim_b[scan_rows]));
            // the eye without noise at the applied trims, around the trained code
            ideal_run(lane, scan_trained, drift_ps, scan_ideal_low[scan_rows], scan_ideal_high[scan_rows]);
            scan_open[scan_rows] = 0;
            for (int c = 0; c < 128; c++)
                if (ideal_class(lane, c, drift_ps) == 1) scan_open[scan_rows] = 1;
            $display("scan %s offset %0d low %0d high %0d width %0d clipped %0d closed %0d", corner,
                     scan_offset[scan_rows], scan_low[scan_rows], scan_high[scan_rows], scan_width[scan_rows],
                     scan_clipped[scan_rows], scan_closed[scan_rows]);
            scan_rows++;
            rx_register(8'h80, scan_rows == stop_after ? 2 : 1);
        end
        if (!done) begin
            fail("margin scan did not finish");
            return;
        end
        if (scan_trained != trained_code)
            fail($sformatf("margin scan: trained code %0d reported, lane had %0d", scan_trained, trained_code));
        // rows in order, trims moved by the offset and saturated
        for (int row = 0; row < scan_rows; row++) begin
            int offset, want_a, want_b;
            offset = first + row * step_size;
            want_a = saturated(trained_a + offset);
            want_b = saturated(trained_b + offset);
            if (scan_offset[row] != offset || scan_trim_a[row] != want_a || scan_trim_b[row] != want_b)
                fail($sformatf("margin scan row %0d: offset %0d trims %0d and %0d, expected %0d, %0d and %0d", row,
                               scan_offset[row], scan_trim_a[row], scan_trim_b[row], offset, want_a, want_b));
            if (scan_clipped[row] != (want_a != trained_a + offset || want_b != trained_b + offset))
                fail($sformatf("margin scan offset %0d: clipped %0d for trims %0d and %0d", offset, scan_clipped[row],
                               trained_a + offset, trained_b + offset));
            // a row with no open code on the model reports closed; an open row holds the
            // trained code or lies nearest to it
            if (!scan_open[row] && !scan_closed[row])
                fail($sformatf("margin scan offset %0d: codes %0d..%0d error-free where the model has no open code",
                               offset, scan_low[row], scan_high[row]));
            if (scan_ideal_high[row] >= scan_ideal_low[row] && scan_closed[row])
                fail($sformatf("margin scan offset %0d: closed where the model is open at %0d..%0d", offset,
                               scan_ideal_low[row], scan_ideal_high[row]));
        end
        if (scan_rows != (stop_after > 0 ? stop_after : (last - first) / step_size + 1))
            fail($sformatf("margin scan: %0d rows, expected %0d", scan_rows,
                           stop_after > 0 ? stop_after : (last - first) / step_size + 1));
        // trained codes back, tracking held, every lane re-aligns on the start word
        rx_read(8'h40 + 4 * lane, value);
        if (value[6:0] != status[6:0] || value[31:20] != status[31:20])
            fail($sformatf("margin scan: lane %0d status %h after the scan, %h before", lane, value, status));
        rx_read(8'h03, value);
        if (value[3:0] != 10 || value[6:4] != 4)
            fail($sformatf("margin scan: status %h after the scan, not waiting for the start word", value));
        set_tx_mode(4);
        for (waited = 0; waited < 4000; waited += 16) begin
            wait_words(16);
            rx_read(8'h03, value);
            if (value[3:0] == 11) break;
        end
        if (value[3:0] != 11) fail($sformatf("no traffic after the margin scan (status %h)", value));
    endtask

    // offset-0 row against the eye on the model, as a trained lane is checked
    task automatic check_scan_row(input int row);
        int tolerance;
        tolerance = (scan_ideal_high[row] - scan_ideal_low[row] + 1) / 5;
        if (tolerance < 2) tolerance = 2;
        if (scan_closed[row] || scan_low[row] > scan_trained || scan_high[row] < scan_trained)
            fail($sformatf("margin scan offset %0d: run %0d..%0d (closed %0d) does not hold the trained code %0d",
                           scan_offset[row], scan_low[row], scan_high[row], scan_closed[row], scan_trained));
        else if (scan_low[row] - scan_ideal_low[row] > tolerance || scan_ideal_low[row] - scan_low[row] > tolerance
                 || scan_high[row] - scan_ideal_high[row] > tolerance
                 || scan_ideal_high[row] - scan_high[row] > tolerance)
            fail($sformatf("margin scan offset %0d: run %0d..%0d, eye on the model %0d..%0d", scan_offset[row],
                           scan_low[row], scan_high[row], scan_ideal_low[row], scan_ideal_high[row]));
    endtask

    // traffic after a scan: every lane running with its payload
    task automatic check_traffic(input int words);
        start_payload();
        wait_words(words);
        checking_payload = 0;
        for (int lane = 0; lane < LANES; lane++) begin
            logic [31:0] status;
            rx_read(8'h40 + 4 * lane, status);
            if (!status[7] || status[15])
                fail($sformatf("lane %0d not in traffic after the scan (status %h)", lane, status));
            check_payload(lane, words * 3 / 4);
        end
    endtask

    task automatic check_payload(input int lane, input int least);
        if (mismatches[lane] != 0)
            fail($sformatf("lane %0d lost or garbled %0d payload words", lane, mismatches[lane]));
        if (received[lane] < least)
            fail($sformatf("lane %0d received %0d payload words, expected at least %0d", lane, received[lane], least));
    endtask

    task automatic start_payload();
        for (int lane = 0; lane < LANES; lane++) begin
            expect_locked[lane] = 0;
            received[lane] = 0;
            mismatches[lane] = 0;
        end
        checking_payload = 1;
    endtask

    // transmit patterns against sikir.prbs, bit for bit
    task automatic check_patterns();
        int bits [512];
        int count;
        for (int pattern = 1; pattern <= 2; pattern++) begin
            int length;
            length = pattern == 1 ? 254 : 512;
            set_tx_mode(pattern);
            count = 0;
            // lane 0 from the mode write on
            while (count < length) begin
                @(posedge tx_serial_clock);
                #0.1;
                for (int t = 0; t < 8 && count < length; t++) bits[count++] = int'(serial_data[t]);
            end
            // the pattern starts within a few words, then every bit agrees
            begin
                int start, errors;
                start = -1;
                for (int s = 0; s < 64 && start < 0; s++) begin
                    errors = 0;
                    for (int n = 0; n < length - 64; n++)
                        if (bits[s + n] != (pattern == 1 ? prbs7_reference[n] : prbs15_reference[n])) errors++;
                    if (errors == 0) start = s;
                end
                if (start < 0)
                    fail($sformatf("transmitted PRBS%0d differs from the reference pattern", pattern == 1 ? 7 : 15));
            end
        end
        set_tx_mode(0);
    endtask

    // run a whole training, then traffic, with checks
    task automatic train_and_check(input int payload_words, input int bad_lane, input string bad_kind,
                                   input int other_lane = -1, input string other_kind = "");
        int step;
        run_training(TRAINING_WORDS, step);
        if (step != 11) begin
            fail($sformatf("training ended in step %0d", step));
            return;
        end
        for (int lane = 0; lane < LANES; lane++)
            if (modelled[lane] && lane != bad_lane && lane != other_lane) check_lane(lane, drift_ps, 1, 1);
        start_payload();
        wait_words(payload_words);
        checking_payload = 0;
        for (int lane = 0; lane < LANES; lane++) begin
            if (!modelled[lane]) continue;
            if (lane == bad_lane || lane == other_lane) begin
                logic [31:0] status, offset;
                string kind;
                kind = lane == bad_lane ? bad_kind : other_kind;
                rx_read(8'h40 + 4 * lane, status);
                if (!status[15])
                    fail($sformatf("lane %0d (%s) was not failed", lane, kind));
                rx_read(8'hD0 + lane, offset);
                if (kind == "coarse_range" && !offset[8])
                    fail($sformatf("lane %0d (%s): no coarse range flag", lane, kind));
                if (kind == "fine_range" && (offset[8] || !status[9] || !status[10]))
                    fail($sformatf("lane %0d (%s): flags coarse %0d, trim A %0d, trim B %0d", lane, kind,
                                   offset[8], status[9], status[10]));
                if (kind == "stuck_cal" && !offset[8] && !status[9] && !status[10])
                    fail($sformatf("lane %0d (%s): no range flag", lane, kind));
                if (kind == "stuck" && !status[11])
                    fail($sformatf("lane %0d (%s): no sweep failure flag", lane, kind));
                continue;
            end
            check_lane(lane, drift_ps, 0);
            check_payload(lane, payload_words * 3 / 4);
        end
    endtask

    initial begin
        string tables, trace;
        int seed, step, period;
        logic [31:0] value;

        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case");
        if (!$value$plusargs("tables=%s", tables)) $fatal(1, "no +tables");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        random_state = 32'h9E37_79B9 ^ seed;
        read_tables(tables);
        corner = tables.substr(6, tables.len() - 5);
        if ($value$plusargs("trace=%s", trace)) trace_file = $fopen(trace, "w");
        for (int lane = 0; lane < LANES; lane++) begin
            modelled[lane] = 1;
            lane_gain[lane] = 1.0;
            cached_code[lane] = -1;
            for (int n = 0; n < HISTORY; n++) sent[lane][n] = 0;
        end

        repeat (4) @(posedge rx_clock);
        reset_n = 1;
        repeat (8) @(posedge rx_clock);
        period = 512;

        if (case_name == "train") begin
            draw_lanes(1);
            check_patterns();
            configure(period);
            train_and_check(3000, -1, "");
            // PRBS15 through the trained link
            rx_register(8'h0C, 1);
            rx_register(8'h01, 2);
            set_tx_mode(2);
            wait_words(2000);
            for (int lane = 0; lane < LANES; lane++) begin
                logic [31:0] errors, bits;
                rx_read(8'h43 + 4 * lane, errors);
                rx_read(8'hC0 + lane, bits);
                if (errors != 0 || bits < 16000)
                    fail($sformatf("lane %0d PRBS15 check: %0d errors in %0d bits", lane, errors, bits));
            end
        end else if (case_name == "reference") begin
            draw_lanes(0);
            configure(period);
            run_training(TRAINING_WORDS, step);
            if (step != 11) fail($sformatf("reference training ended in step %0d", step));
            for (int lane = 0; lane < LANES; lane++) begin
                logic [31:0] status, eye;
                rx_read(8'h40 + 4 * lane, status);
                rx_read(8'h41 + 4 * lane, eye);
                set_phase(lane, int'(status[6:0]), 0.0);
                $display("lane %0d deskew %0d coarse %0d trim_a %0d trim_b %0d edge_low %0d edge_high %0d spacing %0d whole %0d phase_ps %0.1f",
                         lane, status[6:0], coarse_value(coarse[5*lane +: 5]), trim_value(status[25:20]), trim_value(status[31:26]),
                         eye[14:8], eye[22:16], eye[30:24], lane_whole[lane],
                         code0_phase_ps + code_delay_ps[status[6:0]]);
                cached_code[lane] = -1;
            end
            for (int lane = 0; lane < LANES; lane++) check_lane(lane, 0.0, 1, 1);
        end else if (case_name == "offset") begin
            // lane 3 beyond both ranges, lane 12's slicers apart by more than the trims take
            draw_lanes(1);
            for (int side = 0; side < 2; side++) begin
                lane_offset_mv[3][side] = offset_mv[side] + coarse_span() + trim_span() + 20.0;
                lane_offset_mv[12][side] = offset_mv[side] + (side == 0 ? 1.0 : -1.0) * (trim_span() + 20.0);
            end
            configure(period);
            train_and_check(2000, 3, "coarse_range", 12, "fine_range");
        end else if (case_name == "coarse") begin
            // shared offsets that only the coarse code takes, both signs
            draw_lanes(1);
            for (int lane = 1; lane < LANES; lane += 4)
                for (int side = 0; side < 2; side++)
                    lane_offset_mv[lane][side] = offset_mv[side] + own_mv[lane][side]
                                                 + (lane % 8 == 1 ? 1.0 : -1.0) * (trim_span() + 15.0);
            configure(period);
            train_and_check(2000, -1, "");
            for (int lane = 1; lane < LANES; lane += 4) begin
                int found;
                rx_read(8'hD0 + lane, value);
                found = coarse_value(value[4:0]);
                // a positive offset takes a positive code
                if ((lane % 8 == 1) != (found > 0) || found == 0)
                    fail($sformatf("lane %0d coarse code %0d for a shared offset of %0.1f mV", lane, found,
                                   lane_offset_mv[lane][0] - own_mv[lane][0] - offset_mv[0]));
            end
        end else if (case_name == "tie") begin
            // searches whose middle falls between two codes, where the ones count decides:
            // coarse on lanes 2 (lower code kept) and 13 (upper), trims on lane 6 (A lower, B upper)
            real lower_mv, upper_mv, fine_mv [2];
            int lower_code, upper_code, words, fine_coarse, fine_trim [2];
            if (!$value$plusargs("tie_lower_mv=%f", lower_mv) || !$value$plusargs("tie_upper_mv=%f", upper_mv)
                || !$value$plusargs("tie_lower_code=%d", lower_code) || !$value$plusargs("tie_upper_code=%d", upper_code)
                || !$value$plusargs("tie_fine_a_mv=%f", fine_mv[0]) || !$value$plusargs("tie_fine_b_mv=%f", fine_mv[1])
                || !$value$plusargs("tie_fine_coarse=%d", fine_coarse) || !$value$plusargs("tie_trim_a=%d", fine_trim[0])
                || !$value$plusargs("tie_trim_b=%d", fine_trim[1]) || !$value$plusargs("tie_words=%d", words))
                $fatal(1, "tie case needs the offsets and codes that sikir.logic.case_options places");
            draw_lanes(1);
            for (int side = 0; side < 2; side++) begin
                lane_offset_mv[2][side] = offset_mv[side] + lower_mv;
                lane_offset_mv[13][side] = offset_mv[side] + upper_mv;
                lane_offset_mv[6][side] = offset_mv[side] + fine_mv[side];
            end
            configure(period);
            rx_register(8'h07, {8'd8, 8'd8, 8'(words), 8'd8});
            train_and_check(2000, -1, "");
            rx_read(8'hD0 + 2, value);
            if (coarse_value(value[4:0]) != lower_code)
                fail($sformatf("lane 2 coarse code %0d, expected %0d (lower middle code nearer half)",
                               coarse_value(value[4:0]), lower_code));
            rx_read(8'hD0 + 13, value);
            if (coarse_value(value[4:0]) != upper_code)
                fail($sformatf("lane 13 coarse code %0d, expected %0d (upper middle code nearer half)",
                               coarse_value(value[4:0]), upper_code));
            rx_read(8'hD0 + 6, value);
            if (coarse_value(value[4:0]) != fine_coarse)
                fail($sformatf("lane 6 coarse code %0d, expected %0d", coarse_value(value[4:0]), fine_coarse));
            rx_read(8'h40 + 4 * 6, value);
            if (trim_value(value[25:20]) != fine_trim[0] || trim_value(value[31:26]) != fine_trim[1])
                fail($sformatf("lane 6 trims %0d and %0d, expected %0d (A, lower middle code) and %0d (B, upper)",
                               trim_value(value[25:20]), trim_value(value[31:26]), fine_trim[0], fine_trim[1]));
        end else if (case_name == "not_idle") begin
            draw_lanes(1);
            leave_data_on = 1;
            configure(period);
            train_and_check(2000, -1, "");
            if (!saw_not_idle) fail("data on the coils during calibration gave no link-not-idle status");
        end else if (case_name == "stuck") begin
            // lane 9 stuck from the start, lane 5 from the sweep on
            draw_lanes(1);
            stuck[9] = 1;
            stuck_from_sweep = 5;
            configure(period);
            train_and_check(2000, 5, "stuck", 9, "stuck_cal");
        end else if (case_name == "drift") begin
            real start, finish, codes_moved, step_size;
            int windows;
            draw_lanes(1);
            slip_chance = 16;
            start = path_fast - path_nominal;
            finish = path_slow - path_nominal;
            drift_ps = start;
            configure(period);
            run_training(TRAINING_WORDS, step);
            if (step != 11) fail($sformatf("training ended in step %0d", step));
            else begin
                int low_code, high_code;
                low_code = 127;
                high_code = 0;
                for (int lane = 0; lane < LANES; lane++) begin
                    rx_read(8'h40 + 4 * lane, value);
                    if (value[6:0] < low_code) low_code = value[6:0];
                    if (value[6:0] > high_code) high_code = value[6:0];
                end
                $display("trained codes %0d to %0d", low_code, high_code);
                for (int lane = 0; lane < LANES; lane++) check_lane(lane, drift_ps, 1, 1);
                // fast to slow and back, half a code a window at most
                codes_moved = (finish - start) / ((code_delay_ps[127] - code_delay_ps[0]) / 127.0);
                windows = int'(2.0 * codes_moved) + 12;
                step_size = (finish - start) / (windows * period);
                for (int leg = 0; leg < 2; leg++) begin
                    start_payload();
                    for (int w = 0; w < windows * period; w++) begin
                        @(posedge rx_clock);
                        drift_ps = leg == 0 ? start + (w + 1) * step_size : finish - (w + 1) * step_size;
                    end
                    drift_ps = leg == 0 ? finish : start;
                    // windows go on re-centring after the drift stops
                    wait_words(24 * period);
                    $display("leg %0d: %0d divider slips so far", leg, slips);
                    checking_payload = 0;
                    for (int lane = 0; lane < LANES; lane++) begin
                        logic [31:0] track;
                        rx_read(8'h42 + 4 * lane, track);
                        rx_read(8'h40 + 4 * lane, value);
                        $display("leg %0d lane %0d windows %0d jumps %0d code %0d", leg, lane, track[15:0],
                                 track[31:16], value[6:0]);
                        check_lane(lane, drift_ps, 0);
                        check_payload(lane, (windows + 24) * (period - 73) * 9 / 10);
                        if (track[15:0] < (leg + 1) * windows)
                            fail($sformatf("lane %0d had %0d windows", lane, track[15:0]));
                    end
                end
            end
        end else if (case_name == "timeout") begin
            // lanes that overrun a step, then software that never answers
            draw_lanes(1);
            rx_register(8'h06, 3000);
            run_training(TRAINING_WORDS, step);
            rx_read(8'h03, value);
            if (step != 13 || !value[9]) fail($sformatf("sweep longer than the time-out: step %0d", step));
            rx_read(8'h05, value);
            if (value[15:0] != 16'hFFFF) fail($sformatf("failed lanes %h after a sweep time-out", value[15:0]));
            rx_read(8'h40, value);
            if (!value[13]) fail("lane 0 shows no step time-out");
            rx_register(8'h06, 20000);
            rx_register(8'h02, 0);
            set_tx_mode(0);
            rx_register(8'h01, 1);
            // both offset passes of 16 lanes on one count path, about 42,000 words, then TIMEOUT
            wait_words(80000);
            rx_read(8'h03, value);
            if (value[3:0] != 13 || !value[9] || !value[16 + 4])
                fail($sformatf("no time-out waiting for PRBS7 (status %h)", value));
        end else if (case_name == "scan") begin
            // the model's eye at this corner, scanned on one lane
            int zero_row, widest_row;
            draw_lanes(1);
            configure(period);
            train_and_check(1000, -1, "");
            run_scan(4, -16, 16, 8);
            zero_row = -1;
            widest_row = -1;
            for (int row = 0; row < scan_rows; row++) begin
                if (scan_offset[row] == 0) zero_row = row;
                if (widest_row < 0 || scan_width[row] > scan_width[widest_row]) widest_row = row;
            end
            if (zero_row < 0) fail("margin scan has no offset-0 row");
            else begin
                check_scan_row(zero_row);
                $display("scan_centre %s code %0d offset %0d", corner, (scan_low[zero_row] + scan_high[zero_row]) / 2,
                         scan_offset[widest_row]);
            end
            check_traffic(1000);
        end else if (case_name == "scan_clip") begin
            // lane 13's StrongARMs apart, so its trims sit near both ends of their range
            bit any_clipped;
            draw_lanes(1);
            for (int side = 0; side < 2; side++)
                lane_offset_mv[13][side] = offset_mv[side] + shared_mv[13] + (side == 0 ? 0.85 : -0.85) * trim_span();
            configure(period);
            train_and_check(1000, -1, "");
            rx_read(8'h81, value);
            if (value != 32'h0818_2800) fail($sformatf("reset scan setup %h", value));
            run_scan(13, -24, 24, 8);
            any_clipped = 0;
            for (int row = 0; row < scan_rows; row++) begin
                any_clipped |= scan_clipped[row];
                if (scan_offset[row] == 0) check_scan_row(row);
            end
            if (!any_clipped) fail("margin scan of a lane with trims near both ends marked no row clipped");
            check_traffic(1000);
        end else if (case_name == "scan_closed") begin
            // a weak lane whose eye a large offset closes
            draw_lanes(1);
            lane_gain[10] = 0.2;
            for (int side = 0; side < 2; side++) lane_offset_mv[10][side] = offset_mv[side];
            configure(period);
            train_and_check(1000, -1, "");
            run_scan(10, 0, 31, 31);
            if (scan_rows == 2) begin
                check_scan_row(0);
                if (!scan_closed[1]) fail($sformatf("margin scan offset 31 of a weak lane error-free at %0d..%0d",
                                                    scan_low[1], scan_high[1]));
            end
            rx_read(8'h05, value);
            if (value[10]) fail("a closed scan row failed the lane");
            check_traffic(1000);
            // a scan stopped after its first row
            run_scan(10, -8, 8, 8, 1);
            check_traffic(1000);
        end else if (case_name == "timer") begin
            int first, second;
            draw_lanes(1);
            for (int lane = 1; lane < LANES; lane++) modelled[lane] = 0;
            rx_register(8'h04, 1);
            tx_register(8'h02, 1);
            rx_read(8'h09, value);
            if (value != 65536) fail($sformatf("reset window period %0d words", value));
            run_training(TRAINING_WORDS, step);
            if (step != 11) fail($sformatf("training ended in step %0d", step));
            // window to window on both dies
            @(posedge tx_window);
            first = cycle;
            @(negedge tx_window);
            @(posedge tx_window);
            second = cycle;
            if (second - first != 65536) fail($sformatf("transmit windows %0d words apart", second - first));
            rx_read(8'h42, value);
            if (value[15:0] < 1) fail("receive lane opened no window in 2^16 words");
        end else if (case_name == "windows") begin
            // thirty windows with no drift: every probe sees the eye of training
            int changes [LANES], last [LANES];
            draw_lanes(1);
            configure(period);
            run_training(TRAINING_WORDS, step);
            if (step != 11) fail($sformatf("training ended in step %0d", step));
            else begin
                for (int lane = 0; lane < LANES; lane++) begin
                    rx_read(8'h40 + 4 * lane, value);
                    last[lane] = int'(value[6:0]);
                    changes[lane] = 0;
                end
                start_payload();
                for (int window = 0; window < 30; window++) begin
                    @(posedge tx_window);
                    @(negedge tx_window);
                    wait_words(16);
                    for (int lane = 0; lane < LANES; lane++) begin
                        rx_read(8'h40 + 4 * lane, value);
                        if (int'(value[6:0]) != last[lane]) changes[lane]++;
                        last[lane] = int'(value[6:0]);
                    end
                end
                checking_payload = 0;
                for (int lane = 0; lane < LANES; lane++) begin
                    rx_read(8'h42 + 4 * lane, value);
                    $display("lane %0d code %0d changes %0d windows %0d", lane, last[lane], changes[lane], value[15:0]);
                    if (changes[lane] > 1)
                        fail($sformatf("lane %0d changed code %0d times in 30 windows with no drift", lane, changes[lane]));
                    if (value[15:0] < 30) fail($sformatf("lane %0d had %0d windows", lane, value[15:0]));
                    check_payload(lane, 29 * (period - 73));
                end
            end
        end else if (case_name == "fifo") begin
            // word clocks spread over one word of the logic clock and moved by every code
            // step of the sweep and the windows; then one lane's clock runs fast until its
            // FIFO overflows
            draw_lanes(1);
            for (int lane = 0; lane < LANES; lane++) clock_phase_ps[lane] = 10000.0 * lane / LANES;
            configure(period);
            run_training(TRAINING_WORDS, step);
            if (step != 11) fail($sformatf("training ended in step %0d", step));
            else begin
                start_payload();
                wait_words(8 * period);
                checking_payload = 0;
                rx_read(8'h03, value);
                if (value[10]) fail("FIFO flag in traffic with no overflow");
                for (int lane = 0; lane < LANES; lane++) begin
                    logic [31:0] track;
                    rx_read(8'h42 + 4 * lane, track);
                    if (track[15:0] < 7) fail($sformatf("lane %0d had %0d windows", lane, track[15:0]));
                    check_payload(lane, 7 * (period - 73));
                end
                // 4% fast for 300 edges, 60 ns: more than the FIFO's room
                for (int count = 1; count <= 300; count++) begin
                    @(posedge forwarded_clock);
                    clock_creep_ps[5] = 200.0 * count;
                end
                wait_words(16);
                rx_read(8'h03, value);
                if (!value[10]) fail("lane 5's FIFO overflowed and STATUS shows no FIFO flag");
            end
        end else if (case_name == "missed_window") begin
            // reset PERIOD and TIMEOUT; lane 0 misses one window's start word and waits
            // for the next window
            int words;
            draw_lanes(1);
            for (int lane = 1; lane < LANES; lane++) modelled[lane] = 0;
            rx_register(8'h04, 1);
            tx_register(8'h02, 1);
            run_training(TRAINING_WORDS, step);
            if (step != 11) fail($sformatf("training ended in step %0d", step));
            else begin
                // the window's alignment words and start word blanked
                @(posedge tx_window);
                wait_words(60);
                stuck[0] = 1;
                wait_words(40);
                stuck[0] = 0;
                wait_words(100);
                rx_read(8'h40, value);
                if (!value[14]) fail($sformatf("lane 0 missed a start word and shows no lost flag (status %h)", value));
                @(posedge tx_window);
                @(negedge tx_window);
                wait_words(200);
                start_payload();
                wait_words(2000);
                checking_payload = 0;
                rx_read(8'h40, value);
                if (!value[7] || value[15] || value[13])
                    fail($sformatf("lane 0 not back in traffic after the next window (status %h)", value));
                rx_read(8'h03, value);
                if (value[3:0] != 11 || value[31:16] != 0)
                    fail($sformatf("status %h after a missed start word", value));
                check_payload(0, 1800);
            end
        end else if (case_name == "idle_start") begin
            // the transmitter idles for 300,000 words while the receiver waits for the start
            // word: sixteen lanes see 4,800,000 idle words, about 73 start words at random
            draw_lanes(1);
            configure(period);
            rx_register(8'h06, 1 << 20);
            idle_before_traffic = 300000;
            run_training(TRAINING_WORDS + 300000, step);
            if (tracking_before_traffic != 0)
                fail($sformatf("lanes %h entered traffic on idle decisions", tracking_before_traffic));
            if (step != 11) fail($sformatf("training ended in step %0d", step));
            else begin
                start_payload();
                wait_words(3000);
                checking_payload = 0;
                for (int lane = 0; lane < LANES; lane++) begin
                    check_lane(lane, drift_ps, 0);
                    check_payload(lane, 2000);
                end
            end
        end else if (case_name == "check_return") begin
            // back to traffic after a PRBS15 check, with software slow to switch the
            // transmitter from PRBS15 to traffic: in one PRBS15 period of words every
            // lane's word alignment meets each 16-bit window of the pattern once, and
            // the start word is one of them; four lanes
            draw_lanes(1);
            for (int lane = 4; lane < LANES; lane++) modelled[lane] = 0;
            rx_register(8'h04, 16'h000F);
            tx_register(8'h02, 16'h000F);
            configure(period);
            run_training(TRAINING_WORDS, step);
            if (step != 11) fail($sformatf("training ended in step %0d", step));
            else begin
                rx_register(8'h0C, 1);
                rx_register(8'h01, 2);
                set_tx_mode(2);
                wait_words(500);
                rx_register(8'h01, 4);
                wait_words(32768);
                rx_read(8'h05, value);
                if (value[31:16] != 0) fail($sformatf("lanes %h entered traffic on PRBS15 words", value[31:16]));
                set_tx_mode(4);
                wait_words(200);
                rx_read(8'h03, value);
                if (value[3:0] != 11) fail($sformatf("step %0d after back to traffic", value[3:0]));
                start_payload();
                wait_words(3000);
                checking_payload = 0;
                for (int lane = 0; lane < 4; lane++) begin
                    rx_read(8'h40 + 4 * lane, value);
                    if (!value[7] || value[15]) fail($sformatf("lane %0d not in traffic (status %h)", lane, value));
                    check_payload(lane, 2000);
                end
            end
        end else if (case_name == "tight_timeout") begin
            // TIMEOUT above the longest step that one lane is served (the sweep, 5,248 words)
            // and far below the whole training; four lanes
            draw_lanes(1);
            for (int lane = 4; lane < LANES; lane++) modelled[lane] = 0;
            rx_register(8'h04, 16'h000F);
            tx_register(8'h02, 16'h000F);
            configure(period);
            rx_register(8'h06, 6000);
            run_training(TRAINING_WORDS, step);
            rx_read(8'h03, value);
            if (step != 11 || value[31:16] != 0)
                fail($sformatf("training with TIMEOUT 6000 ended in step %0d (status %h)", step, value));
            else begin
                start_payload();
                wait_words(2000);
                checking_payload = 0;
                for (int lane = 0; lane < 4; lane++) begin
                    rx_read(8'h40 + 4 * lane, value);
                    if (!value[7] || value[15] || value[13])
                        fail($sformatf("lane %0d not in traffic (status %h)", lane, value));
                    check_payload(lane, 1500);
                end
            end
        end else if (case_name == "missed_first") begin
            // reset settings; lane 0 misses the first start word and starts on the next
            // window's, one reset PERIOD later, while lane 1 starts on the first
            draw_lanes(1);
            for (int lane = 2; lane < LANES; lane++) modelled[lane] = 0;
            rx_register(8'h04, 3);
            tx_register(8'h02, 3);
            miss_first_start = 0;
            run_training(TRAINING_WORDS, step);
            rx_read(8'h03, value);
            if (step != 11 || value[31:16] != 0) begin
                logic [31:0] lanes;
                rx_read(8'h05, lanes);
                fail($sformatf("training ended in step %0d (status %h, lanes %h)", step, value, lanes));
            end
            else begin
                wait_words(200);
                start_payload();
                wait_words(2000);
                checking_payload = 0;
                for (int lane = 0; lane < 2; lane++) begin
                    rx_read(8'h40 + 4 * lane, value);
                    if (!value[7] || value[15] || value[13])
                        fail($sformatf("lane %0d not in traffic (status %h)", lane, value));
                    check_payload(lane, 1800);
                end
            end
        end else if (case_name == "largest_sweep") begin
            // SWEEP settle and count at their maxima (511 words a code), reset TIMEOUT; two lanes
            draw_lanes(1);
            for (int lane = 2; lane < LANES; lane++) modelled[lane] = 0;
            rx_register(8'h04, 3);
            tx_register(8'h02, 3);
            configure(period);
            rx_register(8'h08, {1'b0, 7'd3, 4'd0, 4'd3, 8'd255, 8'd255});
            run_training(TRAINING_WORDS, step);
            rx_read(8'h03, value);
            if (step != 11 || value[31:16] != 0)
                fail($sformatf("training at the largest sweep settings ended in step %0d (status %h)", step, value));
            else begin
                start_payload();
                wait_words(2000);
                checking_payload = 0;
                for (int lane = 0; lane < 2; lane++) begin
                    check_lane(lane, drift_ps, 0);
                    check_payload(lane, 1500);
                end
            end
        end else
            $fatal(1, "unknown case %s", case_name);

        if (trace_file != 0) $fclose(trace_file);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
