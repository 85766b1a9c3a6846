# A specification that TOML cannot read
[[spec]
name = "buf_8_arc_swing"
