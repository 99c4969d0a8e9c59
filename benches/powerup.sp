helquad powerup: supply and tuning ramped from 0 V in 100 ns

.param bit3=1 bit2=0 bit1=0 bit0=0 tune={vdd/2} ramp=100n

* supply, reference and pins ramped together
* vtune and the trim pins follow vdd, so the varactor and switch junctions are never forward biased.
vsupply vdd_pad 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_pad vdd 0.2
iiref vdd iref pwl(0 0 {ramp} 50u)
riref vdd iref 10meg
vtune_source tune_pin 0 pwl(0 0 {ramp} {tune})
rtune tune_pin vtune 1k
vtrim3 trim3_pin 0 pwl(0 0 {ramp} {bit3*vdd})
vtrim2 trim2_pin 0 pwl(0 0 {ramp} {bit2*vdd})
vtrim1 trim1_pin 0 pwl(0 0 {ramp} {bit1*vdd})
vtrim0 trim0_pin 0 pwl(0 0 {ramp} {bit0*vdd})
rtrim3 trim3_pin trim3 1k
rtrim2 trim2_pin trim2 1k
rtrim1 trim1_pin trim1 1k
rtrim0 trim0_pin trim0 1k
.include benches/dut.spice

* 1 mV tank imbalance at power-on
.ic v(xdut.tank_p)=0.5m v(xdut.tank_n)=-0.5m

.options method=gear reltol=1e-4
.save v(ip) v(in) v(qp) v(qn) v(vdd)

* self-biased gates, inverters 1 and 2 of each limiter
* The extracted core names nested nets with underscores where the schematic
* has dots, so both forms are saved. A missing node is not an error in .save.
.save v(xdut.xcore.xlim0.xfront.gate) v(xdut.xcore.xlim90.xfront.gate)
.save v(xdut.xcore.xlim180.xfront.gate) v(xdut.xcore.xlim270.xfront.gate)
.save v(xdut.xcore.xlim0.xsecond.gate) v(xdut.xcore.xlim90.xsecond.gate)
.save v(xdut.xcore.xlim180.xsecond.gate) v(xdut.xcore.xlim270.xsecond.gate)
.save v(xdut.xcore.xlim0_xfront_gate) v(xdut.xcore.xlim90_xfront_gate)
.save v(xdut.xcore.xlim180_xfront_gate) v(xdut.xcore.xlim270_xfront_gate)
.save v(xdut.xcore.xlim0_xsecond_gate) v(xdut.xcore.xlim90_xsecond_gate)
.save v(xdut.xcore.xlim180_xsecond_gate) v(xdut.xcore.xlim270_xsecond_gate)
.tran 4p 400n 0 4p

.control
run
wrdata powerup.txt v(ip)-v(in) v(qp)-v(qn)

* write the supply and the gates with their names, one time column
set wr_vecnames
set wr_singlescale
wrdata powerup_bias.txt all
.endc
.end
