# ---------------------------------------------------------------------------
# cells_no_output.toml : a twin entry without its output pin
# ---------------------------------------------------------------------------

[twin.sky130_fd_sc_hd__inv_1]
inputs   = ["A"]
function = "!A"

[cell.elt_inv_x1]
twin = "sky130_fd_sc_hd__inv_1"
