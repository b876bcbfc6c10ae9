* Two latches side by side into one NOR, so that neither is nearer the output
.subckt side_by_side CLK D E VGND VNB VPB VPWR Q
X0 D CLK first_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 first_b first_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 first_b first_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 first_a first_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 first_a first_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 E CLK second_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 second_b second_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 second_b second_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 second_a second_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X9 second_a second_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 VPWR first_b series VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X11 series second_b Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X12 Q first_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 Q second_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
