* bin probe {device} w {w} l {l} {corner}
*-----------------------------------------------------------------------------
* bin.sp : one kit device for the bin that ngspice chooses
*-----------------------------------------------------------------------------

* device models, {corner} section
{section}

.temp {temp}
.option seed={seed}

* device under test
xdut d g 0 0 {device} w={w} l={l}
vd d 0 0
vg g 0 0

.control
set num_threads=1
op
show m.xdut.{instance} : w l
.endc
.end
