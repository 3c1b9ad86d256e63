// Four-bit counter with an enable and a reset: four flops, no latch
module synth_counter (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable,
    output logic [3:0] count
);
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) count <= '0;
        else if (enable) count <= count + 4'd1;
endmodule
