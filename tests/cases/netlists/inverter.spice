* single inverter with split pieces, for arcs with no blocking state
.subckt inverter A Y VGND VNB VPB VPWR
X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A A.t0 10.5
R1 A.t0 A.t1 12
R2 Y Y.t0 8
R3 Y.t1 Y 8
R4 VGND VGND.t0 1
R5 VPWR.t0 VPWR 1
C0 Y VGND 0.5f
.ends
