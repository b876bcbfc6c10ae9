// Divide-by-8 counter on plain flops, without reset or enable
module counter_plain (
    input  wire clk,
    output wire clk_div8
);
    reg [2:0] count;

    // Without a reset the count starts unknown, so the proof covers the
    // mapped counter only from a count it shares with this one.
    always @(posedge clk)
        count <= count + 3'd1;

    assign clk_div8 = count[2];
endmodule
