* elt_inv_x1 and kit-style devices, every size inside a bin
.subckt elt_inv_x1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.403500 l=0.150000 ad=0.076600 as=0.927050 pd=1.049706 ps=6.620538
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4195 l=0.18
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
