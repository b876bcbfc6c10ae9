* Three latches in a row, each a pair of cross-coupled inverters behind a clocked pass device
.subckt three_loops CLK D VGND VNB VPB VPWR Q
X0 clock_b CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 clock_b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 D CLK first_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 first_b first_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 first_b first_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 first_a first_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 first_a first_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 first_b clock_b second_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 second_b second_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X9 second_b second_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 second_a second_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X11 second_a second_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 second_b CLK third_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 third_b third_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X14 third_b third_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 third_a third_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X16 third_a third_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X17 Q third_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X18 Q third_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
