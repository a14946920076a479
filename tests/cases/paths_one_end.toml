# ---------------------------------------------------------------------------
# paths_one_end.toml : a path start given without its end
# ---------------------------------------------------------------------------

[chain]
verilog     = "cells/chain.v"
top         = "chain"
start       = "in"
wire        = 20.0
wire_reason = "one row of hd sites"
input_slew  = 0.1
output_load = 0.005
