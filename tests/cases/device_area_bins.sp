* model cards that ngspice takes for the two area capacitance devices
* The test puts the kit's model library, W and the two lengths in place of the fields in braces.

.lib {library} tt

xshort ds g 0 0 sky130_fd_pr__nfet_01v8 w={width} l={short}
xlong dl g 0 0 sky130_fd_pr__nfet_01v8 w={width} l={long}
vds ds 0 0
vdl dl 0 0
vg g 0 1.8

.control
op
show m.xshort.msky130_fd_pr__nfet_01v8 : model
show m.xlong.msky130_fd_pr__nfet_01v8 : model
.endc

.end
