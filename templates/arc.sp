* arc bench {cell} {method} {corner} pin {pin} {edge} output {output} {termination}
*-----------------------------------------------------------------------------
* arc.sp : one input edge into a cell with a loaded or held output
*-----------------------------------------------------------------------------

* device models, {corner} section
{section}

.temp {temp}
.option reltol={reltol} abstol={abstol} vntol={vntol} seed={seed} xmu={xmu}

* cell netlist
.include {netlist}

* supplies
vpwr VPWR 0 {vdd}
vpb  VPB  0 {vdd}
vgnd VGND 0 0
vnb  VNB  0 0

* input ramp and side inputs
vin {pin} 0 pulse({v_start} {v_end} {delay} {ramp} {ramp} 1 2)
{sides}

* device under test
xdut {ports} {cell}

* output termination
{termination_line}

{control}
.end
