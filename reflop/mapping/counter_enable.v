// Divide-by-8 counter with an enable and without reset
module counter_enable (
    input  wire clk,
    input  wire enable,
    output wire clk_div8
);
    reg [2:0] count;

    // dfflibmap puts the enable on the DE pin of sky130_fd_sc_hd__edfxtp_1
    always @(posedge clk)
        if (enable)
            count <= count + 3'd1;

    assign clk_div8 = count[2];
endmodule
