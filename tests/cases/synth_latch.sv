// Two bits that follow the data while the gate is high: two latches, no flop
module synth_latch (
    input  logic       gate,
    input  logic [1:0] data,
    output logic [1:0] held
);
    always_latch
        if (gate) held <= data;
endmodule
