// 8:16 deserialiser and clock-domain FIFO of one receive lane.
// Pairs of demux bytes (q0 first in time) form sixteen-bit words in the lane's
// forwarded 200 MHz domain, which cross into the 100 MHz logic clock through a
// four-word FIFO with Gray-coded pointers (three bits) and two-flop synchronisers.
// The two clocks are mesochronous: one word is written and one read every 10 ns
// (T), so a word's latency D from its write to its read stays fixed until the word
// clock moves.
//
// Each side sees the other's pointer two of its own edges late. The reader takes a
// word while the writes it sees are not behind its reads, which holds while D > T
// (one word written two logic edges back). The writer writes while it sees four
// words or fewer, its view being one word more than it holds after the read made
// meanwhile, which holds while D < 4T (the slot it writes was read before).
//
// start of reading   the reader sees its first word, written one to two of its
//                    edges before, and reads it at its next edge: D = 2T to 3T,
//                    three words before each read and two after it, half full;
//                    the writer sees three of its four
// room either way    D from its start down to T, or up to 4T: 10 to 20 ns each
//                    way, against 2.4 ns for the largest deskew step and 2.3 ns
//                    for the whole code range
// underflow          the reader sees fewer writes than reads, stops, holds its
//                    underflow level and starts again as at reset
// overflow           the writer sees five words, drops words until it sees three
//                    (D back to 2T to 3T) and holds its overflow level meanwhile,
//                    two words or more, which the logic clock's two flops see
module sikir_rx_fifo (
    input  logic        demux_clock,
    input  logic [7:0]  demux_word,
    input  logic        clock,
    input  logic        reset_n,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        overflow,
    output logic        underflow
);
    localparam logic [2:0] WRITE_LIMIT = 3'd4;
    localparam logic [2:0] HALF = 3'd3;

    // demux domain reset
    logic demux_reset_n;
    logic demux_reset_meta;

    always_ff @(posedge demux_clock or negedge reset_n)
        if (!reset_n)
            {demux_reset_n, demux_reset_meta} <= 2'b00;
        else
            {demux_reset_n, demux_reset_meta} <= {demux_reset_meta, 1'b1};

    function automatic logic [2:0] to_gray(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [2:0] from_gray(input logic [2:0] value);
        return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
    endfunction

    // write side: byte pairs
    logic [2:0]  read_gray;
    logic        second_byte;
    logic [7:0]  first_byte;
    logic [15:0] memory [0:3];
    logic [2:0]  write_pointer;
    logic [2:0]  write_gray;
    logic [2:0]  read_gray_meta;
    logic [2:0]  read_gray_sync;
    logic [2:0]  write_fill;
    logic        dropping;
    logic        write_now;

    assign write_fill = write_pointer - from_gray(read_gray_sync);
    // a full FIFO drops words until it is back at half full
    assign write_now = second_byte && write_fill <= WRITE_LIMIT && !(dropping && write_fill > HALF);

    always_ff @(posedge demux_clock or negedge demux_reset_n)
        if (!demux_reset_n) begin
            second_byte <= 1'b0;
            first_byte <= '0;
            write_pointer <= '0;
            write_gray <= '0;
            read_gray_meta <= '0;
            read_gray_sync <= '0;
            dropping <= 1'b0;
        end else begin
            read_gray_meta <= read_gray;
            read_gray_sync <= read_gray_meta;
            second_byte <= ~second_byte;
            // taken every edge, used at the second byte's
            first_byte <= demux_word;
            if (second_byte) begin
                if (write_now) begin
                    write_pointer <= write_pointer + 3'd1;
                    write_gray <= to_gray(write_pointer + 3'd1);
                    dropping <= 1'b0;
                end else
                    dropping <= 1'b1;
            end
        end

    always_ff @(posedge demux_clock)
        if (write_now)
            memory[write_pointer[1:0]] <= {demux_word, first_byte};

    // read side: the fill it sees is negative (bit 2) once reads pass the writes seen
    logic [2:0] read_pointer;
    logic [2:0] write_gray_meta;
    logic [2:0] write_gray_sync;
    logic [2:0] fill;
    logic       running;
    logic       read_now;
    logic       dropping_meta;

    assign fill = from_gray(write_gray_sync) - read_pointer;
    assign read_now = !fill[2] && (running || fill != 3'd0);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            read_pointer <= '0;
            read_gray <= '0;
            write_gray_meta <= '0;
            write_gray_sync <= '0;
            running <= 1'b0;
            word <= '0;
            word_valid <= 1'b0;
            overflow <= 1'b0;
            underflow <= 1'b0;
            dropping_meta <= 1'b0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_sync <= write_gray_meta;
            {overflow, dropping_meta} <= {dropping_meta, dropping};
            word_valid <= read_now;
            running <= read_now;
            if (read_now) begin
                word <= memory[read_pointer[1:0]];
                read_pointer <= read_pointer + 3'd1;
                read_gray <= to_gray(read_pointer + 3'd1);
                underflow <= 1'b0;
            end else if (running)
                underflow <= 1'b1;
        end
endmodule
