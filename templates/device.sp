* device bench {name} {corner} {figure}
*-----------------------------------------------------------------------------
* device.sp : one device with drain, gate, source and body driven
*-----------------------------------------------------------------------------

* device models, {corner} section
{section}

.temp {temp}
.option reltol={reltol} abstol={abstol} vntol={vntol} seed={seed}

* device under test
{device}

* terminals
vd d 0 {v_drain}
vg g 0 pulse({v_start} {v_end} {delay} {ramp} {ramp} 1 2)
vs s 0 0
vb b 0 0

.end
