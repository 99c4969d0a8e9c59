helquad limiter self-bias loop gains, both loops
.param vcm={vdd-0.45}

* supply and quiet filter drive
vdd vdd 0 {vdd}
vref ppf_ref 0 {vcm}
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp buf_p 300
rsn sn buf_n 300

* Signoff inlines only the listed cells that a deck instantiates, so an
* unpowered core is placed to bring in the filter and limiter subcircuits.
xcore 0 0 0 0 0 0 0 0 0 helquad_core

* Two filters, each loaded by three whole limiters and one probed limiter
* on p0. Each probed limiter has one loop opened at its feedback pin and
* the other closed. The inductor closes the loop at DC and opens it at AC,
* and the capacitor injects the test signal.

* loop 1, inverter 1
xppf1 buf_p buf_n ppf_ref p0a p90a p180a p270a 0 helquad_ppf
x90a vdd 0 p90a o90a helquad_limiter
x180a vdd 0 p180a o180a helquad_limiter
x270a vdd 0 p270a o270a helquad_limiter
xfront1 vdd 0 p0a d1 fb1 helquad_limiter_front
xsecond1 vdd 0 d1 o21 o21 helquad_limiter_second
xchain1 vdd 0 o21 o0a helquad_limiter_chain
lprobe1 d1 fb1 1g
cprobe1 fb1 inject1 1
vinject1 inject1 0 dc 0 ac 1

* loop 2, inverter 2
xppf2 buf_p buf_n ppf_ref p0b p90b p180b p270b 0 helquad_ppf
x90b vdd 0 p90b o90b helquad_limiter
x180b vdd 0 p180b o180b helquad_limiter
x270b vdd 0 p270b o270b helquad_limiter
xfront2 vdd 0 p0b d2 d2 helquad_limiter_front
xsecond2 vdd 0 d2 o22 fb2 helquad_limiter_second
xchain2 vdd 0 o22 o0b helquad_limiter_chain
lprobe2 o22 fb2 1g
cprobe2 fb2 inject2 1
vinject2 inject2 0 dc 0 ac 1

* wiring and output loads
cw0a p0a 0 5f
cw90a p90a 0 5f
cw180a p180a 0 5f
cw270a p270a 0 5f
cw0b p0b 0 5f
cw90b p90b 0 5f
cw180b p180b 0 5f
cw270b p270b 0 5f
co0a o0a 0 30f
co90a o90a 0 30f
co180a o180a 0 30f
co270a o270a 0 30f
co0b o0b 0 30f
co90b o90b 0 30f
co180b o180b 0 30f
co270b o270b 0 30f

.save v(d1) v(fb1) v(o22) v(fb2)

.control
ac dec 40 1k 100g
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
  let phase_margin_deg = phase_margin_1_deg
  if phase_margin_2_deg < phase_margin_1_deg
    let phase_margin_deg = phase_margin_2_deg
  end
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "no phase margin printed"
end
.endc
.end
