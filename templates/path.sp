* path bench {design} {method} {corner} launch {launch}
*-----------------------------------------------------------------------------
* path.sp : a timed path on transistors, every stage and its loads
*-----------------------------------------------------------------------------

* device models, {corner} section
{section}

.temp {temp}
.option reltol={reltol} abstol={abstol} vntol={vntol} seed={seed} xmu={xmu}

* cell netlists
{includes}

* supplies
vpwr VPWR 0 {vdd}
vpb  VPB  0 {vdd}
vgnd VGND 0 0
vnb  VNB  0 0

* launch ramp and side inputs
vin {start} 0 pulse({v_start} {v_end} {delay} {ramp} {ramp} 1 2)
{sides}

* instances, each sensed input through a zero-volt source
{instances}

* wires
{wires}

* loads
{loads}

{control}
.end
