* resistor-joined pieces whose names share nothing
.subckt merge A Y VGND VNB VPB VPWR
X0 drain_side A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 q.t1 in_far VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 drain_side zz 3
R1 zz Y 4
R2 q.t1 Y.n7 2
R3 Y.n7 Y 1
R4 in_far A.n0 5
R5 A.n0 A 5
X2 mid.t3 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 mid.t4 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R6 mid.t3 mid.n1 2
R7 mid.n1 mid.t4 2
R8 mid.n1 mb 2
C0 mb VGND 1f
.ends
