helquad supply: average supply current while running

.include benches/chain.spice

.control
tran 1p 34n 26n 1p
* average over 10 whole cycles
let i_diff = v(ip)-v(in)
meas tran rise_2 when i_diff=0 rise=2
meas tran rise_12 when i_diff=0 rise=12
meas tran supply_avg avg i(vsupply) from=$&rise_2 to=$&rise_12
let idd = -1000*supply_avg
echo "idd_ma = $&idd"
.endc
.end
