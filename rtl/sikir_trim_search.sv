// Offset trim search of one StrongARM, driven by the lane's training engine.
// At each searched code it counts ones in the slicer's idle decisions and files
// the code as low (10% or fewer), high (90% or more) or mid (25% to 75%). At the
// end the trim is set midway between the last code of one class and the first
// of the other; no step in range sets the range flag, and too many mid codes or
// too wide a gap set the not-idle flag.
module sikir_trim_search (
    input  logic              clock,
    input  logic              reset_n,

    // steps of the lane's engine
    input  logic              start,
    input  logic              stop,
    input  logic              new_code,
    input  logic              count,
    input  logic              last_word,
    input  logic              finish,

    // decisions and settings
    input  logic [4:0]        word_ones,
    input  logic signed [5:0] code,
    input  logic [11:0]       decisions,
    input  logic [5:0]        mid_limit,
    input  logic [5:0]        gap_limit,

    // results
    output logic signed [5:0] result,
    output logic              not_idle,
    output logic              range
);
    logic [11:0]       ones;
    logic [11:0]       sum;
    logic              have_low, have_high;
    logic signed [5:0] first_low, last_low, first_high, last_high;
    logic [5:0]        mids;
    logic [7:0]        outcome;

    assign sum = ones + {7'd0, word_ones};

    function automatic logic is_low(input logic [11:0] ones_value, input logic [11:0] total);
        return {4'd0, ones_value} * 16'd10 <= {4'd0, total};
    endfunction

    function automatic logic is_high(input logic [11:0] ones_value, input logic [11:0] total);
        return {4'd0, ones_value} * 16'd10 >= {4'd0, total} * 16'd9;
    endfunction

    function automatic logic is_mid(input logic [11:0] ones_value, input logic [11:0] total);
        return {2'd0, ones_value, 2'd0} >= {4'd0, total} && {2'd0, ones_value, 2'd0} <= {4'd0, total} * 16'd3;
    endfunction

    // midway between the last code of one class and the first of the other
    function automatic logic [7:0] midway(input logic signed [5:0] below, input logic signed [5:0] above,
                                          input logic [5:0] mids_value, input logic [5:0] mid_limit_value,
                                          input logic [5:0] gap_limit_value);
        logic signed [6:0] total;
        logic signed [6:0] gap;
        total = 7'(below) + 7'(above);
        gap = 7'(above) - 7'(below);
        // bit 7 not idle, bit 6 found, bits 5:0 code
        return {mids_value >= mid_limit_value || gap > 7'(gap_limit_value), 1'b1, 6'(total >>> 1)};
    endfunction

    always_comb begin
        outcome = '0;
        if (have_low && have_high && last_low < first_high)
            outcome = midway(last_low, first_high, mids, mid_limit, gap_limit);
        else if (have_low && have_high && last_high < first_low)
            outcome = midway(last_high, first_low, mids, mid_limit, gap_limit);
        else if (mids >= mid_limit)
            outcome = 8'b10000000;
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            ones <= '0;
            {have_low, have_high} <= '0;
            {first_low, last_low, first_high, last_high} <= '0;
            mids <= '0;
            result <= '0;
            not_idle <= 1'b0;
            range <= 1'b0;
        end else begin
            if (start) begin
                ones <= '0;
                {have_low, have_high} <= '0;
                mids <= '0;
            end
            if (start || stop) begin
                not_idle <= 1'b0;
                range <= 1'b0;
            end
            if (new_code)
                ones <= '0;
            if (count) begin
                ones <= sum;
                if (last_word) begin
                    if (is_low(sum, decisions)) begin
                        if (!have_low) first_low <= code;
                        have_low <= 1'b1;
                        last_low <= code;
                    end
                    if (is_high(sum, decisions)) begin
                        if (!have_high) first_high <= code;
                        have_high <= 1'b1;
                        last_high <= code;
                    end
                    if (is_mid(sum, decisions) && mids != 6'd63)
                        mids <= mids + 6'd1;
                end
            end
            if (finish) begin
                // a search with no step reached the end of the range
                not_idle <= outcome[7];
                range <= !outcome[6] && !outcome[7];
                result <= outcome[6] && !outcome[7] ? outcome[5:0] : 6'sd0;
            end
        end
endmodule
