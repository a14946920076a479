* elt_inv_x1 with one NMOS below the narrowest bin
.subckt elt_inv_x1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.410000 l=0.150000 ad=0.076600 as=0.927050 pd=1.049706 ps=6.620538
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4195 l=0.15
.ends
