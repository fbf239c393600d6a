* pfet bulk tied to VPWR, so VPWR is both power and n-well bias
.subckt two_roles A Y VGND VNB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
