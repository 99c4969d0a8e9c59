helquad mismatch: whole IP at code 8 and mid tune

.include benches/chain.spice

.control
tran 1p 34n 26n 1p
wrdata function.txt v(ip)-v(in) v(qp)-v(qn) v(xdut.xcore.p0)-v(xdut.xcore.p180) v(xdut.xcore.p90)-v(xdut.xcore.p270) v(xdut.tank_p)-v(xdut.tank_n) v(xdut.buf_p)-v(xdut.buf_n) v(xdut.vco_tail) i(vsupply) v(xdut.xbias.vco_mid)
.endc
.end
