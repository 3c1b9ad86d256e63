// Sikir transmit logic on the core die.
// Each lane sends one sixteen-bit word every 100 MHz cycle, as two bytes at 200 MHz
// into the serialiser tree (d0 first). The register MODE picks idle (drivers off,
// forwarded clock running), PRBS7, PRBS15, the alignment word or traffic. In traffic
// a word timer, started at the start word, opens a re-centring window every PERIOD
// words: framed PRBS7, then alignment words and the start word again.
module sikir_tx #(
    parameter int LANES = 16
) (
    input  logic                  clock,
    input  logic                  clock_serial,
    input  logic                  reset_n,

    // register bus
    input  logic                  register_write,
    input  logic [7:0]            register_address,
    input  logic [31:0]           register_write_data,
    output logic [31:0]           register_read_data,

    // payload, taken when ready
    input  logic [16*LANES-1:0]   payload,
    output logic                  payload_ready,

    // serialiser tree and drivers
    output logic [8*LANES-1:0]    serial_data,
    output logic [LANES-1:0]      driver_enable,
    output logic [2*LANES-1:0]    driver_code,
    output logic                  window_open
);
    localparam logic [31:0] IDENTITY = 32'h5349_5401;
    localparam logic [15:0] ALIGN_WORD = 16'hF4C8;
    localparam logic [15:0] START_WORD = 16'h0B37;

    localparam logic [2:0] MODE_IDLE = 3'd0;
    localparam logic [2:0] MODE_PRBS7 = 3'd1;
    localparam logic [2:0] MODE_PRBS15 = 3'd2;
    localparam logic [2:0] MODE_ALIGN = 3'd3;
    localparam logic [2:0] MODE_TRAFFIC = 3'd4;

    localparam logic [1:0] PART_PREAMBLE = 2'd0;
    localparam logic [1:0] PART_PAYLOAD = 2'd1;
    localparam logic [1:0] PART_PRBS = 2'd2;
    localparam logic [1:0] PART_ALIGN = 2'd3;

    // registers
    logic [2:0]        mode;
    logic [LANES-1:0]  lane_enable;
    logic [1:0]        drive_strength;
    logic [31:0]       period;
    logic [7:0]        window_prbs_words;
    logic [7:0]        window_align_words;
    logic [31:0]       window_count;

    logic              mode_written;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            mode <= MODE_IDLE;
            lane_enable <= '1;
            drive_strength <= 2'd3;
            period <= 32'd65536;
            window_prbs_words <= 8'd64;
            window_align_words <= 8'd8;
            mode_written <= 1'b0;
        end else begin
            mode_written <= 1'b0;
            if (register_write)
                case (register_address)
                    8'h01: begin
                        mode <= register_write_data[2:0];
                        mode_written <= 1'b1;
                    end
                    8'h02: lane_enable <= register_write_data[LANES-1:0];
                    8'h03: drive_strength <= register_write_data[1:0];
                    8'h04: period <= register_write_data;
                    8'h05: begin
                        window_prbs_words <= register_write_data[7:0];
                        window_align_words <= register_write_data[15:8];
                    end
                    default: ;
                endcase
        end

    // framing of traffic
    logic [1:0]  part;
    logic [31:0] word_count;
    logic [31:0] payload_words;
    logic        start_slot;

    assign payload_words = period - {24'd0, window_prbs_words} - {24'd0, window_align_words} - 32'd1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            part <= PART_PREAMBLE;
            word_count <= '0;
            start_slot <= 1'b0;
            window_count <= '0;
        end else if (mode != MODE_TRAFFIC || mode_written) begin
            part <= PART_PREAMBLE;
            word_count <= '0;
            start_slot <= 1'b0;
        end else begin
            start_slot <= 1'b0;
            case (part)
                PART_PREAMBLE, PART_ALIGN:
                    if (start_slot) begin
                        part <= PART_PAYLOAD;
                        word_count <= '0;
                    end else if (word_count + 32'd1 >= {24'd0, window_align_words}) begin
                        start_slot <= 1'b1;
                    end else
                        word_count <= word_count + 32'd1;
                PART_PAYLOAD:
                    if (word_count + 32'd1 >= payload_words) begin
                        part <= PART_PRBS;
                        word_count <= '0;
                        window_count <= window_count + 32'd1;
                    end else
                        word_count <= word_count + 32'd1;
                default:
                    if (word_count + 32'd1 >= {24'd0, window_prbs_words}) begin
                        part <= PART_ALIGN;
                        word_count <= '0;
                    end else
                        word_count <= word_count + 32'd1;
            endcase
        end

    assign payload_ready = mode == MODE_TRAFFIC && part == PART_PAYLOAD;
    assign window_open = mode == MODE_TRAFFIC && (part == PART_PRBS || part == PART_ALIGN);

    // one pattern generator, every lane its own delayed copy; it runs through
    // traffic too, so every lane's copy is PRBS7 from a window's first word
    logic [15:0] pattern;
    logic        pattern_on;

    assign pattern_on = mode == MODE_PRBS7 || mode == MODE_PRBS15 || mode == MODE_TRAFFIC;

    sikir_prbs_generator generator (
        .clock(clock),
        .reset_n(reset_n),
        .restart(mode_written),
        .advance(pattern_on),
        .long_pattern(mode == MODE_PRBS15),
        .word(pattern)
    );

    // lane words
    logic [16*LANES-1:0] words;
    logic [16*LANES-1:0] pattern_delay;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            pattern_delay <= '0;
        else
            pattern_delay <= {pattern_delay[16*LANES-17:0], pattern};

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            words <= '0;
        else
            for (int lane = 0; lane < LANES; lane++)
                case (mode)
                    MODE_PRBS7, MODE_PRBS15:
                        // each lane sends its own phase of the pattern
                        words[16*lane +: 16] <= lane == 0 ? pattern
                                                          : pattern_delay[16*lane - 16 +: 16];
                    MODE_ALIGN:
                        words[16*lane +: 16] <= ALIGN_WORD;
                    MODE_TRAFFIC:
                        case (part)
                            PART_PAYLOAD: words[16*lane +: 16] <= payload[16*lane +: 16];
                            PART_PRBS: words[16*lane +: 16] <= lane == 0 ? pattern
                                                                         : pattern_delay[16*lane - 16 +: 16];
                            default: words[16*lane +: 16] <= start_slot ? START_WORD : ALIGN_WORD;
                        endcase
                    default:
                        words[16*lane +: 16] <= '0;
                endcase

    // drivers
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            driver_enable <= '0;
            driver_code <= '0;
        end else begin
            driver_enable <= mode == MODE_IDLE ? '0 : lane_enable;
            for (int lane = 0; lane < LANES; lane++)
                driver_code[2*lane +: 2] <= drive_strength;
        end

    // 16:8 at 200 MHz: a new word shows as a change of word_toggle
    logic word_toggle;
    logic toggle_seen;
    logic [16*LANES-1:0] words_held;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            word_toggle <= 1'b0;
            words_held <= '0;
        end else begin
            word_toggle <= ~word_toggle;
            words_held <= words;
        end

    logic serial_reset_n;
    logic serial_reset_meta;

    always_ff @(posedge clock_serial or negedge reset_n)
        if (!reset_n)
            {serial_reset_n, serial_reset_meta} <= 2'b00;
        else
            {serial_reset_n, serial_reset_meta} <= {serial_reset_meta, 1'b1};

    always_ff @(posedge clock_serial or negedge serial_reset_n)
        if (!serial_reset_n) begin
            toggle_seen <= 1'b0;
            serial_data <= '0;
        end else begin
            toggle_seen <= word_toggle;
            for (int lane = 0; lane < LANES; lane++)
                serial_data[8*lane +: 8] <= word_toggle != toggle_seen
                                            ? words_held[16*lane +: 8]
                                            : words_held[16*lane + 8 +: 8];
        end

    // register read
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            register_read_data <= '0;
        else
            case (register_address)
                8'h00: register_read_data <= IDENTITY;
                8'h01: register_read_data <= {29'd0, mode};
                8'h02: register_read_data <= {{(32-LANES){1'b0}}, lane_enable};
                8'h03: register_read_data <= {30'd0, drive_strength};
                8'h04: register_read_data <= period;
                8'h05: register_read_data <= {16'd0, window_align_words, window_prbs_words};
                8'h06: register_read_data <= window_count;
                8'h07: register_read_data <= {START_WORD, ALIGN_WORD};
                default: register_read_data <= '0;
            endcase
endmodule
