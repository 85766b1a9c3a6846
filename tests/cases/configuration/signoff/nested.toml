include = ["signoff/small.limits.toml", "signoff/via.toml", "signoff/cells.toml"]
