* elt_inv_x1 with a garbled NMOS width
.subckt elt_inv_x1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.40x3500 l=0.150000
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
