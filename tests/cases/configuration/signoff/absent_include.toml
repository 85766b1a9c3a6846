include = ["signoff/small.limits.toml", "signoff/absent.toml"]
