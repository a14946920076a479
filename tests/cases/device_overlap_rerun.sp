* second simulation of one nfet_01v8: gate charge as the drain, then the source, rises
* The test puts the kit's model library in place of {library}.

.lib {library} tt
.temp 25
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 xmu=0.45

xm1 nd ng ns 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82
vgate ng 0 dc 0
vdrain nd 0 dc 0 pulse(0 1.8 0.2n 0.3n 0.3n 10n 20n)
vsource ns 0 dc 0

* drain rising with the gate and source at 0 V, then the source rising with the drain at 0 V
.control
tran 0.1p 3n 0 0.2p
meas tran drain_overlap integ i(vgate) from=0.2n to=3n
alter @vdrain[pulse] = [ 0 0 0.2n 0.3n 0.3n 10n 20n ]
alter @vsource[pulse] = [ 0 1.8 0.2n 0.3n 0.3n 10n 20n ]
tran 0.1p 3n 0 0.2p
meas tran source_overlap integ i(vgate) from=0.2n to=3n
.endc

.end
