* ext2spice output with two devices
.subckt unit_elt
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.0766 pd=1.04 as=0.927 ps=6.61 w=1.265 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.0766 pd=1.04 as=0.927 ps=6.61 w=0.42 l=0.15
.ends
