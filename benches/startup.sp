helquad startup: tank released with a 1 mV imbalance

.param bit3=1 bit2=0 bit1=0 bit0=0 tune={vdd/2}
.include benches/fixture.spice

* release from the balanced operating point
* The 1 mV imbalance goes in as 2.1 fC of differential charge, so the coil starts with no current.
ikick xdut.tank_n xdut.tank_p pwl(0 0 1p 0.1m 21p 0.1m 22p 0)

.options method=gear reltol=1e-4
.save v(xdut.tank_p) v(xdut.tank_n) v(xdut.vco_tail) v(xdut.xbias.vco_mid)

.control
tran 4p 320n 0 4p
wrdata startup.txt v(xdut.tank_p)-v(xdut.tank_n) v(xdut.vco_tail) v(xdut.xbias.vco_mid)
.endc
.end
