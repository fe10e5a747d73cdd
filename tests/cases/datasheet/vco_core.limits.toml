kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "core_low_end"
figure = "core.fmin_ghz"
max = 3.12
unit = "GHz"
about = "lowest frequency of the drawn core (extracted)"
