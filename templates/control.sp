.control
set num_threads=1
tran {step} {stop} 0 {tmax}
meas tran q_ramp integ i(vin) from={delay} to={ramp_end}
meas tran q_first integ i(vin) from={delay} to={ramp_mid}
meas tran q_settled integ i(vin) from={delay} to={stop}
meas tran q_tenth integ i(vin) from={delay} to={tenth}
.endc
