* ext2spice output with a word for the width
.subckt unit_elt
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.0766 pd=1.04 as=0.927 ps=6.61 w=wide l=0.15
.ends
