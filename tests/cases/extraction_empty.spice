* ext2spice output of a layout with no device
.subckt unit_elt
C0 S D 0.09892f
.ends
