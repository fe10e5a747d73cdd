include = "tests/cases/datasheet/vco_core.limits.toml"

[[bench]]
name = "core"
command = "python3 benches/core.py"
