# ---------------------------------------------------------------------------
# paths_nan_wire.toml : a wire length that is not a number
# ---------------------------------------------------------------------------

[chain]
verilog     = "cells/chain.v"
top         = "chain"
start       = "in"
end         = "out"
wire        = nan
wire_reason = "one row of hd sites"
input_slew  = 0.1
output_load = 0.005
