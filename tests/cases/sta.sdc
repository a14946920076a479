# 100 ps input slew and 5 fF output load, in the kit's ns and pF
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
