helquad mismatch: whole IP at code 8 and mid tune

.include benches/chain.spice

.control
* release from the balanced common mode
op
let tank_cm_found = 0.5*(v(xdut.tank_p)+v(xdut.tank_n))
alterparam tank_cm = $&tank_cm_found
reset
tran 1p 40n 26n 1p
wrdata function.txt v(ip)-v(in) v(qp)-v(qn) v(xdut.xcore.p0)-v(xdut.xcore.p180) v(xdut.xcore.p90)-v(xdut.xcore.p270) v(xdut.tank_p)-v(xdut.tank_n) v(xdut.buf_p)-v(xdut.buf_n) v(xdut.vco_tail) i(vsupply) v(xdut.xbias.vco_mid)
.endc
.end
