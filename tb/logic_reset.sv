// Reset test: every output of both dies is known during and after reset
`timescale 1ns / 1ps

module logic_reset;
    localparam int LANES = 16;

    logic tx_clock = 0, tx_serial_clock = 0, rx_clock = 0, demux_clock = 0;
    logic reset_n = 0;

    always #2.5 tx_serial_clock = ~tx_serial_clock;
    always @(posedge tx_serial_clock) tx_clock <= ~tx_clock;
    always #5.1 rx_clock = ~rx_clock;
    always #2.6 demux_clock = ~demux_clock;

    logic [31:0] tx_read_data, rx_read_data;
    logic        tx_payload_ready, tx_window, rx_trained;
    logic [8*LANES-1:0] serial_data;
    logic [LANES-1:0] driver_enable, rx_payload_valid;
    logic [2*LANES-1:0] driver_code;
    logic [7*LANES-1:0] deskew_code;
    logic [6*LANES-1:0] trim_a, trim_b;
    logic [5*LANES-1:0] coarse;
    logic [16*LANES-1:0] rx_payload;

    sikir_tx #(.LANES(LANES)) transmit (
        .clock(tx_clock), .clock_serial(tx_serial_clock), .reset_n(reset_n),
        .register_write(1'b0), .register_address(8'h00), .register_write_data(32'd0),
        .register_read_data(tx_read_data), .payload({16*LANES{1'b0}}),
        .payload_ready(tx_payload_ready), .serial_data(serial_data),
        .driver_enable(driver_enable), .driver_code(driver_code), .window_open(tx_window)
    );

    sikir_rx #(.LANES(LANES)) receive (
        .clock(rx_clock), .reset_n(reset_n),
        .register_write(1'b0), .register_address(8'h00), .register_write_data(32'd0),
        .register_read_data(rx_read_data), .demux_clock({LANES{demux_clock}}),
        .demux_word({8*LANES{1'b0}}), .deskew_code(deskew_code), .trim_a(trim_a), .trim_b(trim_b), .coarse(coarse),
        .payload(rx_payload), .payload_valid(rx_payload_valid), .trained(rx_trained)
    );

    function automatic int unknown_bits(input logic [255:0] value, input int width);
        int count;
        count = 0;
        for (int index = 0; index < width; index++)
            if ($isunknown(value[index])) count++;
        return count;
    endfunction

    int unknown;

    task automatic count_unknown(input string when);
        int here;
        here = unknown_bits(tx_read_data, 32) + unknown_bits(tx_payload_ready, 1)
             + unknown_bits(tx_window, 1) + unknown_bits(serial_data, 8 * LANES)
             + unknown_bits(driver_enable, LANES) + unknown_bits(driver_code, 2 * LANES)
             + unknown_bits(rx_read_data, 32) + unknown_bits(rx_trained, 1)
             + unknown_bits(rx_payload_valid, LANES) + unknown_bits(deskew_code, 7 * LANES)
             + unknown_bits(trim_a, 6 * LANES) + unknown_bits(trim_b, 6 * LANES)
             + unknown_bits(coarse, 5 * LANES)
             + unknown_bits(rx_payload, 16 * LANES);
        if (here != 0) $display("%0d unknown output bits %s", here, when);
        if (here > unknown) unknown = here;
    endtask

    initial begin
        unknown = 0;
        #1;
        reset_n = 0;
        #40;
        count_unknown("during reset");
        reset_n = 1;
        #200;
        count_unknown("after reset");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
