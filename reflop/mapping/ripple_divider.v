// Divide-by-8 ripple counter, each stage clocked by the inverted output of the one before
module ripple_divider (
    input  wire clk,
    output wire clk_div8
);
    reg  [2:0] count;
    wire [2:0] toggled = ~count;

    // A stage toggles when the one before it falls, so the count rises.
    // Without a reset the count starts unknown, as in counter_plain.v.
    always @(posedge clk)
        count[0] <= toggled[0];

    always @(posedge toggled[0])
        count[1] <= toggled[1];

    always @(posedge toggled[1])
        count[2] <= toggled[2];

    assign clk_div8 = count[2];
endmodule
