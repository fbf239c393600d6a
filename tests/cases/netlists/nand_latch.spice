* set-reset latch of two cross-coupled NAND gates, Q drawn in two pieces
.subckt nand_latch S_N R_N Q Q_N VGND VNB VPB VPWR
XN0 Q.t0 S_N s0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 s0 Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Q.t0 S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1 Q.t0 Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2 Q_N R_N s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 s1 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Q_N R_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 Q.t0 Q 5
.ends
