include = ["signoff/small.limits.toml", "signoff/cells.toml"
