include = ["signoff/small.limits.toml"]
