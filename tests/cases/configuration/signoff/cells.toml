[library]
cells = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"]
