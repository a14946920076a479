# ---------------------------------------------------------------------------
# cells_twin_not_in_kit.toml : an ELT cell whose twin has no kit subcircuit
# ---------------------------------------------------------------------------

[twin.sky130_fd_sc_hd__nand5_1]
inputs   = ["A", "B", "C", "D", "E"]
output   = "Y"
function = "!(A&B&C&D&E)"

[cell.elt_nand5]
twin = "sky130_fd_sc_hd__nand5_1"
