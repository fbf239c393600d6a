* pull-up and pull-down on separate inputs, both on at A=1 B=0, off at A=0 B=1
.subckt short A B Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
