* The schematic core takes the drawn core's tank lines and branches at 27 C, as layout/vco_core.py
* gives them for its stack of cells, since the drawing is what the schematic path stands in for.
.param tank_line_estimate_l=2.26e-12 tank_line_estimate_r=0.00552 tank_line_estimate_tc1=3.5e-3 tank_line_estimate_tc2=-7.6e-7
.param branch_estimate_l_fixed=1.33e-12 branch_estimate_r_fixed=0.0395 branch_estimate_l_det=8.36e-12
+ branch_estimate_r_det=0.382 branch_estimate_l_gate_hi=1.42e-10 branch_estimate_r_gate_hi=0.71
+ branch_estimate_l_gate_lo=1.04e-10 branch_estimate_r_gate_lo=0.497 branch_estimate_l_bank0=9.29e-10
+ branch_estimate_r_bank0=3.51 branch_estimate_l_bank1=4.66e-10 branch_estimate_r_bank1=2.01
+ branch_estimate_l_bank2=2.33e-10 branch_estimate_r_bank2=1.34 branch_estimate_l_bank3=1.12e-10
+ branch_estimate_r_bank3=0.646 branch_estimate_l_bank4=4.79e-11 branch_estimate_r_bank4=0.301
+ branch_estimate_tc1=3.1e-3 branch_estimate_tc2=-8.3e-7

.subckt coil tank_p tank_n ct
* 2.0 nH between tank_p and tank_n, centre tap at ct
* The series loss is top metal, with met5's tc1 and tc2 from the kit's resistor models, so
* q = 11 at 3.2 GHz and 27 C, about 14.4 at -40 C and 8.2 at 125 C.
l_p lead_p mid_p 1e-9
r_p mid_p ct 1.83 tc1=3.5e-3 tc2=-7.5e-7
l_n lead_n mid_n 1e-9
r_n mid_n ct 1.83 tc1=3.5e-3 tc2=-7.5e-7

* The core's tank lines in series with each lead. The benches set tank_line_* from the drawing
* (build/vco_core_wiring.spice), or from the estimate above for the schematic core.
l_line_p tank_p line_p {tank_line_l_p}
r_line_p line_p lead_p {tank_line_r_p} tc1={tank_line_tc1} tc2={tank_line_tc2}
l_line_n tank_n line_n {tank_line_l_n}
r_line_n line_n lead_n {tank_line_r_n} tc1={tank_line_tc1} tc2={tank_line_tc2}

* oxide to substrate
c_p lead_p 0 20f
c_n lead_n 0 20f
.ends coil
