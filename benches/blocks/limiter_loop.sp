helquad limiter first-stage loop gain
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

* filter with the three other limiters as its load
xppf buf_p buf_n ppf_ref p0 p90 p180 p270 0 helquad_ppf
x90 vdd 0 p90 o90 helquad_limiter
x180 vdd 0 p180 o180 helquad_limiter
x270 vdd 0 p270 o270 helquad_limiter
cw0 p0 0 5f
cw90 p90 0 5f
cw180 p180 0 5f
cw270 p270 0 5f

* Limiter on p0 with its loop broken at fb. The inductor closes the loop
* at DC and opens it at AC, and the capacitor injects the test signal.
xfront vdd 0 p0 d fb helquad_limiter_front
xchain vdd 0 d o0 helquad_limiter_chain
lprobe d fb 1k
cprobe inj fb 1
vinj inj 0 dc 0 ac 1

co0 o0 0 30f
co90 o90 0 30f
co180 o180 0 30f
co270 o270 0 30f

.control
ac dec 40 100k 20g
let loop = -v(d)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let dc_phase = loop_deg[0]
echo "dc_loop_gain_db = $&dc_gain_db"
echo "dc_loop_phase_deg = $&dc_phase"

* report a margin only where the gain crosses unity
let gain_top = vecmax(loop_db)
let gain_bottom = vecmin(loop_db)
if gain_top > 0 & gain_bottom < 0
  meas ac fcross when loop_db=0 fall=1
  meas ac pcross find loop_deg at=$&fcross
  let phase_margin_deg = 180 + pcross
  let crossover_mhz = fcross/1e6
  echo "crossover_mhz = $&crossover_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "no unity-gain crossover, no phase margin printed"
end
.endc
.end
