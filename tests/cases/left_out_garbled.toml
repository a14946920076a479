[extracted.tt
sky130_fd_sc_hd__inv_1 = "a reason"
