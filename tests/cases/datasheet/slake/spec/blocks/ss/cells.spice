* The cells of bench blocks
* bias
.subckt bias vdd vss en
.ends
