* ----------------------------------------------------------------------------
* leak_cell.spice : cell whose supply current is set by resistors
* ----------------------------------------------------------------------------
* VPWR to VGND: 1 Mohm always, and 2 Mohm more when A is high (switch on A);
* VPB to VGND: 10 Mohm. B is a gate-only input with no effect.
.subckt peel_leak VGND VNB VPB VPWR A B Y
rpwr VPWR VGND 1meg
sa VPWR mid A VGND onlevel
rmid mid VGND 2meg
rpb VPB VGND 10meg
ry Y VGND 1meg
rb B VGND 1g
.model onlevel sw vt=0.9 vh=0.05 ron=1 roff=1e15
.ends
