include = "signoff/small.limits.toml"
name = "single_run"

[library]
cells = ["sky130_fd_sc_hd__nor2_8"]
