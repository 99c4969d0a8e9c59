* helquad lumped coil
.subckt helquad_coil tank_p tank_n vss

* series model, 2.0 nH and 3.07 ohm split about the centre
l_p tank_p mid_p 1.0n
r_p mid_p centre 1.535
r_n centre mid_n 1.535
l_n mid_n tank_n 1.0n

* estimated wire load of the coil leads
c_wire_p tank_p vss 10f
c_wire_n tank_n vss 10f

.ends helquad_coil
