# ---------------------------------------------------------------------------
# cells_garbled.toml : cell definitions cut off inside a table
# ---------------------------------------------------------------------------

[cell.elt_inv_x1]
twin     = "sky130_fd_sc_hd__inv_1"
ports    = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"
inputs   = ["A"]
