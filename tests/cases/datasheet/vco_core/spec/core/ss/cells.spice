* The cells of bench core
* vco_core, extracted by the project
.subckt vco_core vdd vss tank_p tank_n
.ends
