kind = "models"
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
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "band_low_end"
figure = "vco.fmin_ghz"
max = 3.12
unit = "GHz"
about = "lowest frequency reached, all bands (transistors)"

[[spec]]
name = "spur"
figure = "pump.spur_dbc"
max = -42
unit = "dBc"
samples = 2
corners = ["tt"]
about = "reference spur (transistors, mismatch)"

[[spec]]
name = "swing"
figure = "vco_swing.swing_error_pct"
max = 12
unit = "%"
corners = ["tt"]
reason = "a short case at the typical corner alone"
at = { temp = [-40, 125] }
about = "swing from its set point (transistors)"

[[spec]]
name = "jitter"
figure = "blocks.jitter_rms_ps"
max = 1.5
unit = "ps"
corners = ["ss"]
reason = "the specification states random jitter at the slow corner only"
about = "random jitter 10 kHz to 50 MHz, an estimate (model)"

[[spec]]
name = "power"
figure = "loop_tt.power_mw"
max = 36
unit = "mW"
corners = ["tt"]
reason = "the specification bounds power at the typical corner only"
about = "supply power in lock (transistors)"

[[spec]]
name = "lock"
figure = "loop.phase_error_ps"
max = 50
unit = "ps"
about = "largest |phase error| over the last 20 reference cycles of the settling run"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench is a digital simulation with no process corner"
about = "failed checks of the self-checking bench"
