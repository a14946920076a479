* elt_inv_x1 with an NMOS line that lost its length
.subckt elt_inv_x1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.403500 ad=0.076600
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
