// PRBS7 and PRBS15, sixteen bits a word, bit 0 first in time
module sikir_prbs_generator (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        advance,
    input  logic        long_pattern,
    output logic [15:0] word
);
    // history of the last fifteen bits, newest in bit 0
    logic [14:0] history;
    logic [30:0] stream;

    always_comb begin
        for (int index = 0; index < 15; index++)
            stream[index] = history[14 - index];
        for (int index = 15; index < 31; index++)
            stream[index] = long_pattern ? stream[index - 15] ^ stream[index - 14]
                                         : stream[index - 7] ^ stream[index - 6];
        for (int index = 0; index < 16; index++)
            word[index] = stream[15 + index];
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            history <= '1;
        else if (restart)
            history <= '1;
        else if (advance)
            for (int index = 0; index < 15; index++)
                history[14 - index] <= stream[16 + index];
endmodule

// Self-synchronising checker: each bit is predicted from the bits received before it
module sikir_prbs_checker (
    input  logic [15:0] word,
    input  logic [14:0] history,
    input  logic        long_pattern,
    output logic [15:0] errors,
    output logic [14:0] next_history
);
    logic [30:0] stream;

    always_comb begin
        for (int index = 0; index < 15; index++)
            stream[index] = history[14 - index];
        for (int index = 0; index < 16; index++)
            stream[15 + index] = word[index];
        for (int index = 0; index < 16; index++)
            errors[index] = stream[15 + index] ^ (long_pattern
                ? stream[index] ^ stream[index + 1]
                : stream[index + 8] ^ stream[index + 9]);
        for (int index = 0; index < 15; index++)
            next_history[14 - index] = stream[16 + index];
    end
endmodule
