// Offset search of one code against its Python mirror: counts from a vector file,
// results printed one line a search
`timescale 1ns / 1ps

module trim_search_check;
    logic clock = 0, reset_n = 0;
    logic start = 0, stop = 0, new_code = 0, count = 0, last_word = 0, finish = 0;
    logic tie_low = 0, tie_high = 0, pair = 0;
    logic [4:0] word_ones = 0, word_ones_pair = 0;
    logic signed [5:0] code = 0;
    logic [11:0] decisions = 0;
    logic [5:0] mid_limit = 0, gap_limit = 0;
    logic signed [5:0] result;
    logic tie, not_idle, range;

    always #5 clock = ~clock;

    sikir_trim_search search (
        .clock(clock), .reset_n(reset_n), .start(start), .stop(stop), .new_code(new_code),
        .count(count), .last_word(last_word), .finish(finish), .tie_low(tie_low), .tie_high(tie_high),
        .pair(pair), .word_ones(word_ones), .word_ones_pair(word_ones_pair), .code(code),
        .decisions(decisions), .mid_limit(mid_limit), .gap_limit(gap_limit),
        .result(result), .tie(tie), .not_idle(not_idle), .range(range)
    );

    // one code's counts in words of at most 16 ones a side
    task automatic feed(input int ones, input int ones_pair, input bit low, input bit high);
        int now, now_pair;
        @(negedge clock);
        new_code = 1;
        @(negedge clock);
        new_code = 0;
        last_word = 0;
        while (!last_word) begin
            now = ones > 16 ? 16 : ones;
            now_pair = ones_pair > 16 ? 16 : ones_pair;
            ones -= now;
            ones_pair -= now_pair;
            word_ones = 5'(now);
            word_ones_pair = 5'(now_pair);
            {tie_low, tie_high} = {low, high};
            count = 1;
            last_word = ones == 0 && ones_pair == 0;
            @(negedge clock);
            count = 0;
        end
        {last_word, tie_low, tie_high} = '0;
    endtask

    initial begin
        int file, searches, codes, first, value, pair_value, lower, upper, tie_lower, tie_upper;
        int ones [64], ones_pair [64];
        string path;
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no vector file %s", path);
        if ($fscanf(file, "%d", searches) != 1) $fatal(1, "no search count");
        repeat (2) @(negedge clock);
        reset_n = 1;
        for (int s = 0; s < searches; s++) begin
            int read, mid_value, gap_value, decisions_value;
            read = $fscanf(file, "%d %d %d %d %d %d %d %d", pair_value, decisions_value, mid_value, gap_value,
                           first, codes, tie_lower, tie_upper);
            if (read != 8 || codes > 64) $fatal(1, "bad search header %0d", s);
            for (int c = 0; c < codes; c++)
                if ($fscanf(file, "%d %d", ones[c], ones_pair[c]) != 2) $fatal(1, "bad counts in search %0d", s);
            pair = pair_value[0];
            decisions = 12'(decisions_value);
            mid_limit = 6'(mid_value);
            gap_limit = 6'(gap_value);
            @(negedge clock);
            start = 1;
            @(negedge clock);
            start = 0;
            for (int c = 0; c < codes; c++) begin
                code = 6'(first + c);
                feed(ones[c], ones_pair[c], 0, 0);
            end
            finish = 1;
            @(negedge clock);
            finish = 0;
            @(negedge clock);
            if (tie) begin
                feed(tie_lower, 0, 1, 0);
                feed(tie_upper, 0, 0, 1);
                @(negedge clock);
            end
            $display("search %0d result %0d not_idle %0d range %0d", s, result, not_idle, range);
        end
        $fclose(file);
        $display("searches = %0d", searches);
        $finish;
    end
endmodule
