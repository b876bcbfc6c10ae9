// Parity of a nibble, passed while clk is high and held while it is low
module latch_stage (
    input  wire       clk,
    input  wire [3:0] data,
    output wire       parity
);
    logic held;

    always_latch
        if (clk)
            held <= ^data;

    assign parity = held;
endmodule
