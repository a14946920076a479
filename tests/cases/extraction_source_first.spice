* ext2spice output that lists the source terminal first
.subckt unit_elt
X0 S G D B sky130_fd_pr__nfet_01v8 ad=0.927 pd=6.61 as=0.0766 ps=1.04 w=1.265 l=0.15
C0 S D 0.05f
C1 D S 0.04892f
.ends
