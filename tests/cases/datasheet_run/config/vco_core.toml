include = "config/vco_core.limits.toml"

[[bench]]
name = "core"
deck = "bench/core.sp"
