* ----------------------------------------------------------------------------
* rc_pin_cell.spice : cell whose input is a capacitor and resistor
* ----------------------------------------------------------------------------
* pin A: 5 fF and 200 kohm to VGND; Y is held at VGND through 1 Mohm
.subckt peel_rc_pin VGND VNB VPB VPWR A Y
ca A VGND 5f
ra A VGND 200k
ry Y VGND 1meg
.ends
