* second simulation of one nfet_01v8: drain current and full-swing gate charge
* The test puts the kit's model library in place of {library}.

.lib {library} tt
.temp 25
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 xmu=0.45

xm1 nd ng 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82
vdrain nd 0 dc 0
vgate ng 0 dc 1.8 pulse(0 1.8 0.2n 0.3n 0.3n 10n 20n)

* drain current at VGS = VDS = 1.8 V from the sweep, where vgate holds its dc value;
* then the gate charge over a 0 to 1.8 V ramp with the drain at 0
.control
dc vdrain 0 2.0 0.05
meas dc drain_current find i(vdrain) at=1.8
tran 0.1p 3n 0 0.2p
meas tran gate_charge integ i(vgate) from=0.2n to=3n
.endc

.end
