helquad core quadrature, buffer stand-in drive
.param freq=2.442e9
.param vcm={vdd-0.45}

* supply and reference
vdd vdd 0 {vdd}
vref ppf_ref 0 {vcm}

* frequency, read back in .control as @vfreq[dc]
vfreq fmark 0 {freq}

* buffer stand-in, 0.35 V peak differential through 300 ohm a side
vsp sp 0 sin({vcm} 0.175 {freq})
vsn sn 0 sin({vcm} -0.175 {freq})
rsp sp buf_p 300
rsn sn buf_n 300

xcore vdd 0 buf_p buf_n ppf_ref ip in qp qn helquad_core
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f

.save v(ip) v(in) v(qp) v(qn) i(vdd)
+ v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270)
+ v(xcore.xlim0.xfront.gate) v(xcore.xlim90.xfront.gate)
+ v(xcore.xlim180.xfront.gate) v(xcore.xlim270.xfront.gate)
* The second self-bias loop re-centres inverter 2 within a few ns of the
* drive's start, so edges are read from 15 ns.
.tran 1p 20.5n 0 1p

.control
run
let f = @vfreq[dc]
let period = 1/f
let cycles = 12
let tstart = 15e-9
let tstop = tstart + cycles*period
echo "progress: tran done, measuring from $&tstart to $&tstop"

* average phase error over whole cycles
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let errsum = 0
let k = 1
while k <= cycles
  meas tran ti when vi=0 rise=$&k from=$&tstart
  meas tran tq when vq=0 rise=1 from=$&ti
  let errsum = errsum + 360*f*(tq - ti) - 90
  unlet ti tq
  let k = k + 1
end
let phase_error_deg = errsum/cycles

* DFT fundamentals at the limiter inputs
linearize v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270)
let f = tran1.f
let tstart = tran1.tstart
let tstop = tran1.tstop
let win = (time ge tstart) * (time lt tstop)
let c = cos(2*pi*f*time)
let s = sin(2*pi*f*time)
let di = v(xcore.p0) - v(xcore.p180)
let dq = v(xcore.p90) - v(xcore.p270)
let ai = 2*sqrt(mean(di*c*win)^2 + mean(di*s*win)^2)/mean(win)
let aq = 2*sqrt(mean(dq*c*win)^2 + mean(dq*s*win)^2)/mean(win)
let imbalance_db = 20*log10(ai/aq)

* fundamental phase between the filter outputs, Q lagging I by 90 degrees
let zi = mean(di*c*win) - j(mean(di*s*win))
let zq = mean(dq*c*win) - j(mean(dq*s*win))
let ppf_phase_error_deg = 180/pi*ph(zi/zq) - 90
echo "ppf_phase_error_deg = $&ppf_phase_error_deg"
let ppf_mv = 1000*ai/2
echo "imbalance_db = $&imbalance_db"
echo "ppf_out_mv = $&ppf_mv"
setplot tran1

* gate amplitude, output swing and supply current
meas tran g0 pp v(xcore.xlim0.xfront.gate) from=$&tstart to=$&tstop
meas tran g90 pp v(xcore.xlim90.xfront.gate) from=$&tstart to=$&tstop
meas tran g180 pp v(xcore.xlim180.xfront.gate) from=$&tstart to=$&tstop
meas tran g270 pp v(xcore.xlim270.xfront.gate) from=$&tstart to=$&tstop
let gi = (g0 + g180 - abs(g0 - g180))/2
let gq = (g90 + g270 - abs(g90 - g270))/2
let gate_min_mv = 500*(gi + gq - abs(gi - gq))/2
meas tran swi pp vi from=$&tstart to=$&tstop
meas tran swq pp vq from=$&tstart to=$&tstop
let swing_min_mv = 500*(swi + swq - abs(swi - swq))/2
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
let limiter_ma = -1000*idd/4

echo "phase_error_deg = $&phase_error_deg"
echo "gate_min_mv = $&gate_min_mv"
echo "swing_min_mv = $&swing_min_mv"
echo "limiter_ma = $&limiter_ma"
.endc
.end
