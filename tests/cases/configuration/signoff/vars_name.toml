include = ["signoff/small.limits.toml", "signoff/cells.toml"]
name = "small_$variant"

[vars]
variant = "sample"
