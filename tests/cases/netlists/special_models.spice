* kit latch devices with and without the primitive prefix
.subckt special A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MMN2 Y A VGND VNB special_nfet_01v8 m=1 w=0.36 l=0.15 mult=1 topography=normal
MMP2 Y A VPWR VPB special_pfet_01v8_hvt m=1 w=0.36 l=0.15 mult=1 topography=normal
.ends
