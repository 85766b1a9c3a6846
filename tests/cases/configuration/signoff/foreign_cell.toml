include = ["signoff/small.limits.toml"]

[library]
cells = ["nokit__inv_2"]
