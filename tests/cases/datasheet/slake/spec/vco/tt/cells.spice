* The cells of bench vco
* vco_core, extracted by the project
.subckt vco_core vdd vss tank_p tank_n
.ends
* cml_div2
.subckt cml_div2 vdd vss in_p in_n out_p out_n ibn
.ends
