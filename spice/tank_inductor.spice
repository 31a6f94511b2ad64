* Centre-tapped tank inductor, lumped
.subckt tank_inductor tank_p tank_n ct

* 4 nH differential: two 1.333 nH halves, k = 0.5, so L = 2 * 1.333 nH * (1 + k)
* l_n is written from the centre outward so that a differential current adds the mutual term
l_p tank_p mid_p 1.3333n
l_n mid_n tank_n 1.3333n
k_pn l_p l_n 0.5

* Series loss for Q = 10 at 2.42 GHz (omega * 4 nH / 10 = 6.08 ohm across the pair)
r_p mid_p ct 3.041
r_n mid_n ct 3.041

* Winding capacitance to the substrate at each end
c_p tank_p 0 40f
c_n tank_n 0 40f
.ends tank_inductor
