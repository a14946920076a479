# ---------------------------------------------------------------------------
# cells_garbled_function.toml : a function with an unclosed parenthesis
# ---------------------------------------------------------------------------

[twin.sky130_fd_sc_hd__nand2_1]
inputs   = ["A", "B"]
output   = "Y"
function = "!(A&B"

[cell.elt_nand2]
twin = "sky130_fd_sc_hd__nand2_1"
