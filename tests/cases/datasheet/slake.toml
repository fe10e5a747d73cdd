include = "tests/cases/datasheet/slake.limits.toml"

[[bench]]
name = "vco"
command = "python3 benches/vco.py"

[[spec]]
name = "stress"
figure = "vco.stress_v"
max = 1.98
unit = "V"
about = "largest device voltage of the bank switches, the pair and the tails (transistors)"
