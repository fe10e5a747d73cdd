.subckt coil tank_p tank_n ct
* 2.0 nH between tank_p and tank_n, centre tap at ct
* The series loss is top metal, with met5's tc1 and tc2 from the kit's resistor models, so
* q = 11 at 3.2 GHz and 27 C, about 14.4 at -40 C and 8.2 at 125 C.
l_p tank_p mid_p 1n
r_p mid_p ct 1.83 tc1=3.5e-3 tc2=-7.5e-7
l_n tank_n mid_n 1n
r_n mid_n ct 1.83 tc1=3.5e-3 tc2=-7.5e-7

* oxide to substrate
c_p tank_p 0 20f
c_n tank_n 0 20f
.ends coil
