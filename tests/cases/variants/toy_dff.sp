* toy flip-flop with an inverted output, written for the variant tests and never simulated
.subckt toy_dff CLK D VGND VNB VPB VPWR Q_N
X0 clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 D CLK m VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X3 D clkb m VNB sky130_fd_pr__special_nfet_01v8 ad=0.0936 pd=1.24 as=0.0486 ps=0.63 w=0.36 l=0.15
X4 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1095 pd=1.075 as=0.195 ps=2.02 w=0.75 l=0.15
X5 mb m VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0989 pd=0.995 as=0.1664 ps=1.8 w=0.64 l=0.15
X6 mb clkb s VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X7 mb CLK s VNB sky130_fd_pr__special_nfet_01v8 ad=0.0486 pd=0.63 as=0.0486 ps=0.63 w=0.36 l=0.15
X8 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X9 sb s VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X10 Q_N s VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X11 Q_N s VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 CLK VGND 0.01946f
C1 m clkb 0.21718f
C2 s VPWR 0.1188f
C3 Q_N VGND 0.0769f
.ends
