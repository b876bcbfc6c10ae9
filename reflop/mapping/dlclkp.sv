// Model of sky130_fd_sc_hd__dlclkp_2 for equivalence, after the cell's statetable
module sky130_fd_sc_hd__dlclkp_2 (
    input  wire CLK,
    input  wire GATE,
    output wire GCLK
);
    logic M0;

    always_latch
        if (!CLK)
            M0 <= GATE;

    assign GCLK = CLK & M0;
endmodule
