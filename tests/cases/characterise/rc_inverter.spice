* an ideal inverter behind an RC: the output follows VPWR - A with a 100 ps time constant
.subckt efslice__inv_4 A VGND VNB VPB VPWR Y
Bswing drive 0 V = v(VPWR) - v(A)
Rout drive Y 1k
Cout Y 0 100f
Rleak VPWR VGND 1g
.ends efslice__inv_4
