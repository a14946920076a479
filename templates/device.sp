* device bench {name} {corner} {figure}
*-----------------------------------------------------------------------------
* device.sp : one device with drain, gate, source and body driven
*-----------------------------------------------------------------------------

* device models, {corner} section
{section}

.temp {temp}
.option reltol={reltol} abstol={abstol} vntol={vntol} seed={seed} xmu={xmu}

* device under test
{device}

* terminals
vd d 0 pulse({drain})
vg g 0 pulse({gate})
vs s 0 pulse({source})
vb b 0 0

.end
