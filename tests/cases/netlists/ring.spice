* NAND-gated ring of three stages, oscillates when EN is high
.subckt ring EN Y VGND VNB VPB VPWR
X0 Y EN mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 a Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 a Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 b a VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
