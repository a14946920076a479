* ext2spice output with a PMOS where the unit ELT's NMOS should be
.subckt unit_elt
X0 D G S B sky130_fd_pr__pfet_01v8 ad=0.0766 pd=1.04 as=0.927 ps=6.61 w=1.265 l=0.15
C0 S D 0.09892f
.ends
