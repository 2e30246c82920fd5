.subckt coil tank_p tank_n ct vss
* The kit has no inductor model, so the coil is built from ideal L, R and C.

* HALVES
l_p tank_p mid_p 0.3n
r_p mid_p ct 1.592                     $ Q = 10 at 8.448 GHz
l_n tank_n mid_n 0.3n
r_n mid_n ct 1.592                     $ Q = 10 at 8.448 GHz

* SUBSTRATE
c_p tank_p vss 40f
c_n tank_n vss 40f
.ends
