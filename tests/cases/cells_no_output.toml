# ---------------------------------------------------------------------------
# cells_no_output.toml : an ELT cell without its output pin
# ---------------------------------------------------------------------------

[cell.elt_inv_x1]
twin     = "sky130_fd_sc_hd__inv_1"
ports    = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs   = ["A"]
function = "!A"
arcs     = [{ pin = "A", sense = "negative_unate", sides = {} }]
devices  = [
    { name = "MN0", kind = "elt",  drain = "Y", gate = "A", source = "VGND", body = "VNB" },
    { name = "MP0", kind = "pfet", drain = "Y", gate = "A", source = "VPWR", body = "VPB", model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.0, l = 0.15 },
]
