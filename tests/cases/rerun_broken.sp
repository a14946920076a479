* rerun deck whose device names a model that does not exist
vin a 0 pulse(0 1.8 50p 100p 100p 1 2)
xdut a 0 no_such_cell
.control
tran 1p 1n
meas tran q_ramp integ i(vin) from=50p to=150p
.endc
.end
