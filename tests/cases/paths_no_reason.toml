# ---------------------------------------------------------------------------
# paths_no_reason.toml : a wire rule given without its reason
# ---------------------------------------------------------------------------

[chain]
verilog     = "cells/chain.v"
top         = "chain"
start       = "in"
end         = "out"
wire        = 20.0
input_slew  = 0.1
output_load = 0.005
