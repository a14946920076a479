* elt_inv_x1 with its split capacitors and no device line
.subckt elt_inv_x1 A VGND VNB VPB VPWR Y
CX0 A VGND 3.579474e-16
CX0_d A Y -1.007566e-16
.ends
