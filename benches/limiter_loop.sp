helquad limiter_loop: loop gain of both self-bias loops of the limiter

* The loops are opened inside the limiter, so its schematic is included here.
.include cells/helquad_limiter.spice
.param vcm={vdd-0.45}

* supply
vsupply vdd 0 {vdd}

* filter output seen by each limiter, 1.83 kohm in parallel with 37 fF at its common mode
vsource source 0 dc {vcm}
rsource1 source in1 1.83k
csource1 in1 0 37f
rsource2 source in2 1.83k
csource2 in2 0 37f

* Each copy has one loop opened at its feedback pin and the other closed,
* so each loop is measured with its neighbour biased and loading it as in use.
* The inductor carries the operating point from the inverter's output to fb,
* and the capacitor injects the test signal at fb.

* loop 1, inverter 1
xfront1 vdd 0 in1 d1 fb1 helquad_limiter_front
xsecond1 vdd 0 d1 o21 o21 helquad_limiter_second
xchain1 vdd 0 o21 out1 helquad_limiter_chain
cload1 out1 0 30f
lprobe1 d1 fb1 1g
cprobe1 fb1 inject1 1
vinject1 inject1 0 dc 0 ac 1

* loop 2, inverter 2
xfront2 vdd 0 in2 d2 d2 helquad_limiter_front
xsecond2 vdd 0 d2 o22 fb2 helquad_limiter_second
xchain2 vdd 0 o22 out2 helquad_limiter_chain
cload2 out2 0 30f
lprobe2 o22 fb2 1g
cprobe2 fb2 inject2 1
vinject2 inject2 0 dc 0 ac 1

.save v(d1) v(fb1) v(o22) v(fb2)
.ac dec 40 1k 100g

.control
run
let loop1 = -v(d1)/v(fb1)
let loop2 = -v(o22)/v(fb2)
let loop1_db = db(loop1)
let loop2_db = db(loop2)
let loop1_deg = 180/pi*cph(loop1)
let loop2_deg = 180/pi*cph(loop2)
let dc_loop_gain_1_db = loop1_db[0]
let dc_loop_gain_2_db = loop2_db[0]
echo "dc_loop_gain_1_db = $&dc_loop_gain_1_db"
echo "dc_loop_gain_2_db = $&dc_loop_gain_2_db"

* margin of each loop, only where its gain crosses unity
let crossings = 0
if vecmax(loop1_db) > 0 & vecmin(loop1_db) < 0
  meas ac unity_gain_1 when loop1_db=0 fall=1
  meas ac unity_phase_1 find loop1_deg at=$&unity_gain_1
  let phase_margin_1_deg = 180 + unity_phase_1
  let crossover_1_mhz = unity_gain_1/1e6
  echo "crossover_1_mhz = $&crossover_1_mhz"
  echo "phase_margin_1_deg = $&phase_margin_1_deg"
  let crossings = crossings + 1
else
  echo "loop 1 has no unity-gain crossover"
end
if vecmax(loop2_db) > 0 & vecmin(loop2_db) < 0
  meas ac unity_gain_2 when loop2_db=0 fall=1
  meas ac unity_phase_2 find loop2_deg at=$&unity_gain_2
  let phase_margin_2_deg = 180 + unity_phase_2
  let crossover_2_mhz = unity_gain_2/1e6
  echo "crossover_2_mhz = $&crossover_2_mhz"
  echo "phase_margin_2_deg = $&phase_margin_2_deg"
  let crossings = crossings + 1
else
  echo "loop 2 has no unity-gain crossover"
end

* worst of the two, printed only when both loops cross
if crossings = 2
  if phase_margin_1_deg < phase_margin_2_deg
    let phase_margin_deg = phase_margin_1_deg
  else
    let phase_margin_deg = phase_margin_2_deg
  end
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "no phase margin printed"
end
.endc
.end
