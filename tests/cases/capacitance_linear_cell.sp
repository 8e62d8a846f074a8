* a cell whose input A sees a linear 2 fF capacitor to ground and nothing else
.subckt linear_capacitor_cell A VGND VNB VPB VPWR Y
ca A VGND 2f
ry Y VGND 1k
.ends linear_capacitor_cell
