include = ["signoff/small.limits.toml"]

[library]
cells = ["sky130_fd_sc_hd__"]
