# ---------------------------------------------------------------------------
# paths_garbled.toml : a design table cut off inside its header
# ---------------------------------------------------------------------------

[chain
verilog     = "cells/chain.v"
top         = "chain"
