.subckt coil tank_p tank_n ct
* 2.0 nH between tank_p and tank_n, centre tap at ct
* series loss sets q = 11 at 3.2 GHz (10 at 2.9 GHz, 12 at 3.5 GHz)
l_p tank_p mid_p 1n
r_p mid_p ct 1.83
l_n tank_n mid_n 1n
r_n mid_n ct 1.83

* oxide to substrate
c_p tank_p 0 20f
c_n tank_n 0 20f
.ends coil
