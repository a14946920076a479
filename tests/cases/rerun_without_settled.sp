* rerun deck that prints two of the three integrals
vin a 0 pulse(0 1.8 50p 100p 100p 1 2)
rload a 0 1k
.control
tran 1p 1n
meas tran q_ramp integ i(vin) from=50p to=150p
meas tran q_first integ i(vin) from=50p to=100p
.endc
.end
