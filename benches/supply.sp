helquad supply: average supply current while running

.include benches/chain.spice

.control
run
* average over the last 10 cycles
meas tran last_rise when v(ip,in)=0 rise=last
let window_start = last_rise - 10/2.442e9
meas tran supply_avg avg i(vsupply) from=window_start to=last_rise
let idd = -1000*supply_avg
echo "idd_ma = $&idd"
.endc
.end
