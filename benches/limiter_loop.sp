helquad limiter_loop: loop gain of the first limiter stage's self-bias

* The loop is opened inside the limiter, so its schematic is included here.
.include cells/helquad_limiter.spice

* supply
vsupply vdd 0 {vdd}

* filter output seen by the limiter
* About 1 kohm at the filter output, biased at the filter's common mode.
vsource source 0 dc {0.75*vdd}
rsource source in 1k

* first stage with its loop opened at the feedback pin
xfront vdd 0 in d fb helquad_limiter_front
xchain vdd 0 d out helquad_limiter_chain
cload out 0 30f

* probe closed at DC, open at AC
* The inductor carries the operating point from d to fb, and the capacitor injects the test signal
* at fb, so the return is read at d with the bias point of the closed loop.
lprobe d fb 1g
cprobe fb inject 1
vinject inject 0 dc 0 ac 1

.ac dec 40 1k 100g

.control
run
let loop_gain = -v(d)/v(fb)
let loop_mag = abs(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover when loop_mag=1 fall=1
meas ac phase_at_crossover find loop_phase at=crossover
meas ac dc_gain find loop_mag at=1e4
let margin = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
echo "phase_margin_deg = $&margin"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
