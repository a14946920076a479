# ---------------------------------------------------------------------------
# cells_side_state_still.toml : a side state in which nand2's A cannot switch Y
# ---------------------------------------------------------------------------

[twin.sky130_fd_sc_hd__nand2_1]
inputs   = ["A", "B"]
output   = "Y"
function = "!(A&B)"

[cell.elt_nand2]
twin  = "sky130_fd_sc_hd__nand2_1"
sides = { A = [{ B = 0 }] }
