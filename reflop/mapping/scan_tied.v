// Yosys techmap: plain flops onto sky130_fd_sc_hd__sdfxtp_2 with scan held off
module \$_DFF_P_ (
    input  wire C,
    input  wire D,
    output wire Q
);
    sky130_fd_sc_hd__sdfxtp_2 _TECHMAP_REPLACE_ (
        .CLK(C),
        .D(D),
        .SCD(1'b0),
        .SCE(1'b0),
        .Q(Q)
    );
endmodule
