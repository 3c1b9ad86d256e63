// Offset search of one code for the lane's training engine, either the coarse code
// on both StrongARMs' decisions together (pair high) or one StrongARM's trim.
// Each searched code is filed by its ones as low (10% or fewer), high (90% or more)
// or mid (25% to 75%, in either StrongARM), and the code is set midway between the
// last code of one class and the first of the other. Where that falls between two
// codes, the engine counts both again and the one nearer half is kept. No step in
// range sets the range flag, and too many mid codes set the not-idle flag.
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
    input  logic              tie_low,
    input  logic              tie_high,

    // decisions and settings
    input  logic              pair,
    input  logic [4:0]        word_ones,
    input  logic [4:0]        word_ones_pair,
    input  logic signed [5:0] code,
    input  logic [11:0]       decisions,
    input  logic [5:0]        mid_limit,
    input  logic [5:0]        gap_limit,

    // results
    output logic signed [5:0] result,
    output logic              tie,
    output logic              not_idle,
    output logic              range
);
    logic [11:0]       ones, ones_pair;
    logic [11:0]       sum, sum_pair, sum_total;
    logic [11:0]       total;
    logic [12:0]       tie_distance;     // the lower middle code's distance from half
    logic              have_low, have_high;
    logic signed [5:0] first_low, last_low, first_high, last_high;
    logic [5:0]        mids;
    logic [8:0]        outcome;
    logic              scan;

    assign sum = ones + {7'd0, word_ones};
    assign sum_pair = pair ? ones_pair + {7'd0, word_ones_pair} : 12'd0;
    assign sum_total = sum + sum_pair;
    assign total = pair ? {decisions[10:0], 1'b0} : decisions;
    assign scan = count && !tie_low && !tie_high;

    function automatic logic is_low(input logic [11:0] ones_value, input logic [11:0] total_value);
        return {4'd0, ones_value} * 16'd10 <= {4'd0, total_value};
    endfunction

    function automatic logic is_high(input logic [11:0] ones_value, input logic [11:0] total_value);
        return {4'd0, ones_value} * 16'd10 >= {4'd0, total_value} * 16'd9;
    endfunction

    function automatic logic is_mid(input logic [11:0] ones_value, input logic [11:0] total_value);
        return {2'd0, ones_value, 2'd0} >= {4'd0, total_value}
               && {2'd0, ones_value, 2'd0} <= {4'd0, total_value} * 16'd3;
    endfunction

    // twice the distance of a count from half
    function automatic logic [12:0] from_half(input logic [11:0] ones_value, input logic [11:0] total_value);
        return {ones_value, 1'b0} > {1'b0, total_value} ? {ones_value, 1'b0} - {1'b0, total_value}
                                                         : {1'b0, total_value} - {ones_value, 1'b0};
    endfunction

    // midway between the last code of one class and the first of the other
    function automatic logic [8:0] midway(input logic signed [5:0] below, input logic signed [5:0] above,
                                          input logic [5:0] mids_value, input logic [5:0] mid_limit_value,
                                          input logic [5:0] gap_limit_value, input logic pair_value);
        logic signed [6:0] both;
        logic signed [6:0] gap;
        both = 7'(below) + 7'(above);
        gap = 7'(above) - 7'(below);
        // Two StrongARMs of different offsets widen the pair's step by their difference,
        // which the trims take, so a pair is tested on its mid codes alone.
        // bit 8 not idle, bit 7 found, bit 6 between two codes, bits 5:0 lower code
        return {mids_value >= mid_limit_value || (!pair_value && gap > 7'(gap_limit_value)), 1'b1,
                (both & 7'sd1) != 7'sd0, 6'(both >>> 1)};
    endfunction

    // ones rising as the codes climb, or falling
    logic              rising, falling;
    logic signed [5:0] below, above;
    assign rising = have_low && have_high && last_low < first_high;
    assign falling = have_low && have_high && last_high < first_low;
    assign below = rising ? last_low : last_high;
    assign above = rising ? first_high : first_low;

    always_comb begin
        outcome = '0;
        if (rising || falling)
            outcome = midway(below, above, mids, mid_limit, gap_limit, pair);
        else if (mids >= mid_limit)
            outcome = 9'b100000000;
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            ones <= '0;
            ones_pair <= '0;
            tie_distance <= '0;
            {have_low, have_high} <= '0;
            {first_low, last_low, first_high, last_high} <= '0;
            mids <= '0;
            result <= '0;
            tie <= 1'b0;
            not_idle <= 1'b0;
            range <= 1'b0;
        end else begin
            if (start) begin
                {ones, ones_pair} <= '0;
                {have_low, have_high} <= '0;
                mids <= '0;
            end
            if (start || stop) begin
                tie <= 1'b0;
                not_idle <= 1'b0;
                range <= 1'b0;
            end
            if (new_code)
                {ones, ones_pair} <= '0;
            if (count) begin
                ones <= sum;
                ones_pair <= sum_pair;
            end
            if (scan && last_word) begin
                if (is_low(sum_total, total)) begin
                    if (!have_low) first_low <= code;
                    have_low <= 1'b1;
                    last_low <= code;
                end
                if (is_high(sum_total, total)) begin
                    if (!have_high) first_high <= code;
                    have_high <= 1'b1;
                    last_high <= code;
                end
                if ((is_mid(sum, decisions) || pair && is_mid(sum_pair, decisions)) && mids != 6'd63)
                    mids <= mids + 6'd1;
            end

            // the two middle codes counted again, lower code first
            if (count && last_word && tie_low && tie)
                tie_distance <= from_half(sum_total, total);
            if (count && last_word && tie_high && tie) begin
                if (from_half(sum_total, total) < tie_distance)
                    result <= result + 6'sd1;
                tie <= 1'b0;
            end

            if (finish) begin
                // a search with no step reached the end of the range
                not_idle <= outcome[8];
                range <= !outcome[7] && !outcome[8];
                tie <= outcome[7] && !outcome[8] && outcome[6];
                result <= outcome[7] && !outcome[8] ? outcome[5:0] : 6'sd0;
            end
        end
endmodule
