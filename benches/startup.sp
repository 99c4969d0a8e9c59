helquad startup: tank released with a 1 mV imbalance

.param bit3=1 bit2=0 bit1=0 bit0=0 tune={vdd/2}
.include benches/fixture.spice

* find the balanced operating point first
* The tank's common mode is taken from an operating point and then written into the .ic,
* so the release carries 1 mV of differential imbalance and no common-mode step.
.param tank_cm={0.5*vdd}
.ic v(xdut.tank_p)={tank_cm+0.5m} v(xdut.tank_n)={tank_cm-0.5m}

.options method=gear reltol=1e-4
.save v(xdut.tank_p) v(xdut.tank_n) v(xdut.vco_tail) v(xdut.xbias.vco_mid)

.control
op
let cm = 0.5*(v(xdut.tank_p)+v(xdut.tank_n))
echo "tank_cm_v = $&cm"
alterparam tank_cm = $&cm
reset
tran 4p 320n 0 4p
wrdata startup.txt v(xdut.tank_p)-v(xdut.tank_n) v(xdut.vco_tail) v(xdut.xbias.vco_mid)
.endc
.end
