* helquad whole chain at code 8 and mid tune

.include benches/fixture.spice

.param bit3=1 bit2=0 bit1=0 bit0=0 tune={vdd/2}

* start near full amplitude
* The tank nodes are held 80 mV apart for the operating point, so the coil starts with about
* 26 mA, the peak current of a 0.8 V tank, and the run need not wait for the oscillation to grow.
* Each deck first writes the balanced common mode into tank_cm.
.param tank_cm={0.75*vdd}
.ic v(xdut.tank_p)={tank_cm+0.04} v(xdut.tank_n)={tank_cm-0.04}

.options method=gear reltol=1e-4
.save v(ip) v(in) v(qp) v(qn) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vco_tail) v(xdut.buf_p) v(xdut.buf_n)
.save v(xdut.xcore.p0) v(xdut.xcore.p90) v(xdut.xcore.p180) v(xdut.xcore.p270) i(vsupply) v(xdut.xbias.vco_mid)
