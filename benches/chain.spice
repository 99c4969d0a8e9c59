* helquad whole chain at code 8 and mid tune

.include benches/fixture.spice

.param bit3=1 bit2=0 bit1=0 bit0=0 tune={vdd/2}

* start near full amplitude
* A 1.2 pC differential kick after the balanced operating point puts the tank near 0.6 V peak at
* once. Charge leaves every AC-coupled node as the operating point found it, so nothing drifts back.
ikick xdut.tank_n xdut.tank_p pwl(0 0 10p 15m 90p 15m 100p 0)

.options method=gear reltol=1e-4
.save v(ip) v(in) v(qp) v(qn) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vco_tail) v(xdut.buf_p) v(xdut.buf_n)
.save v(xdut.xcore.p0) v(xdut.xcore.p90) v(xdut.xcore.p180) v(xdut.xcore.p270) i(vsupply) v(xdut.xbias.vco_mid)
