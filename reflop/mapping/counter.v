// Divide-by-8 counter on a gated clock, with an asynchronous active-low reset
module counter (
    input  wire clk,
    input  wire rst_n,
    input  wire enable,
    output wire clk_div8
);
    reg [2:0] count;

    // The enable is left to Yosys's clockgate pass, which turns it into a
    // sky130_fd_sc_hd__dlclkp_2 on the clock and plain flops behind it.
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 3'd0;
        else if (enable)
            count <= count + 3'd1;

    assign clk_div8 = count[2];
endmodule
