// 8:16 deserialiser and clock-domain FIFO of one receive lane.
// Pairs of demux bytes (q0 first in time) form sixteen-bit words in the lane's
// forwarded 200 MHz domain, which cross into the 100 MHz logic clock through an
// eight-word FIFO with Gray-coded pointers. The two clocks are mesochronous, so
// the read side starts at half full, counting the words that its synchroniser
// has not shown yet, and then reads every cycle. A deskew code step moves the
// word clock by up to a few ns, far less than the two words or more of room
// either way.
// Overflow and underflow are levels on the logic clock: the write side drops words
// until the FIFO is back at half full and holds its overflow level meanwhile (at
// least four words, so the synchroniser sees it); the read side holds underflow
// from an empty FIFO until it starts reading again.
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
    localparam logic [3:0] DEPTH = 4'd8;
    localparam logic [3:0] HALF = 4'd4;
    // words written during the write pointer's two synchroniser flops
    localparam logic [3:0] SYNC_LAG = 4'd2;

    // demux domain reset
    logic demux_reset_n;
    logic demux_reset_meta;

    always_ff @(posedge demux_clock or negedge reset_n)
        if (!reset_n)
            {demux_reset_n, demux_reset_meta} <= 2'b00;
        else
            {demux_reset_n, demux_reset_meta} <= {demux_reset_meta, 1'b1};

    function automatic logic [3:0] to_gray(input logic [3:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [3:0] from_gray(input logic [3:0] value);
        logic [3:0] binary;
        binary[3] = value[3];
        for (int bit_index = 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ value[bit_index];
        return binary;
    endfunction

    // write side: byte pairs
    logic [3:0]  read_gray;
    logic        second_byte;
    logic [7:0]  first_byte;
    logic [15:0] memory [0:7];
    logic [3:0]  write_pointer;
    logic [3:0]  write_gray;
    logic [3:0]  read_gray_meta;
    logic [3:0]  read_gray_sync;
    logic [3:0]  write_fill;
    logic        dropping;
    logic        write_now;

    assign write_fill = write_pointer - from_gray(read_gray_sync);
    // a full FIFO drops words until it is back at half full
    assign write_now = second_byte && write_fill < DEPTH && !(dropping && write_fill > HALF);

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
            if (!second_byte)
                first_byte <= demux_word;
            else if (write_now) begin
                write_pointer <= write_pointer + 4'd1;
                write_gray <= to_gray(write_pointer + 4'd1);
                dropping <= 1'b0;
            end else
                dropping <= 1'b1;
        end

    always_ff @(posedge demux_clock)
        if (write_now)
            memory[write_pointer[2:0]] <= {demux_word, first_byte};

    // read side
    logic [3:0] read_pointer;
    logic [3:0] write_gray_meta;
    logic [3:0] write_gray_sync;
    logic [3:0] fill;
    logic       running;
    logic       dropping_meta;

    assign fill = from_gray(write_gray_sync) - read_pointer;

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
            word_valid <= 1'b0;
            if (!running) begin
                // half full once the synchroniser has caught up
                if (fill >= HALF - SYNC_LAG) begin
                    running <= 1'b1;
                    underflow <= 1'b0;
                end
            end else if (fill == 4'd0) begin
                running <= 1'b0;
                underflow <= 1'b1;
            end else begin
                word <= memory[read_pointer[2:0]];
                word_valid <= 1'b1;
                read_pointer <= read_pointer + 4'd1;
                read_gray <= to_gray(read_pointer + 4'd1);
            end
        end
endmodule
