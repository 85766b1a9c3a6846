include = ["signoff/cells.toml"]

[[fault]]
name = "first"
patch = "tests/faults/first.patch"
fails = "spec:first"
