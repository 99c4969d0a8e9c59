* helquad top level

.subckt helquad vdd vss iref vtune trim3 trim2 trim1 trim0 ip in qp qn

* bias and tails
xbias vdd vss iref vco_tail buf_tail buf_vg ppf_ref helquad_bias

* tank
xcoil tank_p tank_n vss helquad_coil
xvco vdd vss vco_tail tank_p tank_n vtune helquad_vco
xbank vdd vss tank_p tank_n trim3 trim2 trim1 trim0 helquad_capbank

* buffer
xbuffer vdd vss tank_p tank_n buf_tail buf_vg buf_p buf_n helquad_buffer

* filter and limiters
xcore vdd vss buf_p buf_n ppf_ref ip in qp qn helquad_core

* estimated wire loads between blocks
cwire_tank_p tank_p vss 15f
cwire_tank_n tank_n vss 15f
cwire_buf_p buf_p vss 10f
cwire_buf_n buf_n vss 10f
cwire_tail vco_tail vss 10f
cwire_ref ppf_ref vss 10f

.ends helquad
