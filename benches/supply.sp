helquad supply: average supply current while running

.include benches/chain.spice

.control
* release from the balanced common mode
op
let tank_cm_found = 0.5*(v(xdut.tank_p)+v(xdut.tank_n))
alterparam tank_cm = $&tank_cm_found
reset
tran 1p 40n 26n 1p
* average over the last 10 whole cycles
let i_diff = v(ip)-v(in)
meas tran rise_10 when i_diff=0 rise=10
meas tran rise_20 when i_diff=0 rise=20
meas tran supply_avg avg i(vsupply) from=$&rise_10 to=$&rise_20
let idd = -1000*supply_avg
echo "idd_ma = $&idd"
.endc
.end
