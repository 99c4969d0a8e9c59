helquad core alone, buffer output impedance drive, 30 fF loads
.param freq=2.442e9
.param vcm={vdd-0.45}

* supply and filter reference at the drive's common mode
vdd vdd 0 {vdd}
vref ppf_ref 0 {vcm}
vfreq fmark 0 {freq}

* buffer stand-in: 0.35 V peak differential, 300 ohm a side
vsp sp 0 sin({vcm} 0.175 {freq})
vsn sn 0 sin({vcm} -0.175 {freq})
rsp sp buf_p 300
rsn sn buf_n 300

xcore vdd 0 buf_p buf_n ppf_ref ip in qp qn helquad_core
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f

.save v(ip) v(in) v(qp) v(qn) v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270)
.tran 1p 25n 0 1p

.control
run
let f = @vfreq[dc]
let period = 1/f
let cycles = 10
let tstart = 20e-9
echo "progress: transient done, measuring $&cycles cycles from $&tstart s"

* Average the phase error over whole cycles after the self-bias has settled
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let errsum = 0
let k = 1
while k <= cycles
  let ti = -1
  let tq = -1
  meas tran ti when vi=0 rise=$&k from=$&tstart
  meas tran tq when vq=0 rise=1 from=$&ti
  if ti < 0
    echo "error: no rising I crossing $&k"
    quit 1
  end
  if tq < ti
    echo "error: no rising Q crossing after I crossing $&k"
    quit 1
  end
  let errsum = errsum + 360*f*(tq - ti) - 90
  let k = k + 1
end
let phase_error_signed_deg = errsum/cycles
let phase_error_deg = abs(phase_error_signed_deg)
echo "phase_error_deg = $&phase_error_deg"
echo "phase_error_signed_deg = $&phase_error_signed_deg"

* Take the filter outputs' fundamentals over the same whole cycles
let tstop = tstart + cycles*period
linearize v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270)
let w = (time ge tran1.tstart) * (time lt tran1.tstop)
let c = cos(2*pi*tran1.f*time)
let s = sin(2*pi*tran1.f*time)
let di = v(xcore.p0) - v(xcore.p180)
let dq = v(xcore.p90) - v(xcore.p270)
let ai = 2*sqrt(mean(di*c*w)^2 + mean(di*s*w)^2)/mean(w)
let aq = 2*sqrt(mean(dq*c*w)^2 + mean(dq*s*w)^2)/mean(w)
let imbalance_db = 20*log10(ai/aq)
let ppf_out_mv = 1000*ai/2
let zi = mean(di*c*w) - j(mean(di*s*w))
let zq = mean(dq*c*w) - j(mean(dq*s*w))
let ppf_phase_error_deg = 180/pi*ph(zi/zq) - 90
echo "imbalance_db = $&imbalance_db"
echo "ppf_phase_error_deg = $&ppf_phase_error_deg"
echo "ppf_out_mv = $&ppf_out_mv"
.endc
.end
