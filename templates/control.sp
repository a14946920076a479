.control
set num_threads=1
tran {step} {stop} 0 {tmax}
meas tran q_ramp integ i(vin) from={delay} to={ramp_end}
meas tran q_first integ i(vin) from={delay} to={ramp_mid}
{switched}
let window_end = switched + {window}
if window_end < {stop}
  meas tran q_settled integ i(vin) from={delay} to=$&window_end
  echo window_end = $&window_end
else
  echo window_end past the run
end
.endc
