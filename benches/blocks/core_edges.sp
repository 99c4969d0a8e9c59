helquad core, limiter edges against their own inputs
.param freq=2.442e9
.param vcm={vdd-0.45}

* supply and reference
vdd vdd 0 {vdd}
vref ppf_ref 0 {vcm}

* frequency and common mode, read back in .control
vfreq fmark 0 {freq}
vmid vmark 0 {vcm}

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

* Extra load on the I inputs, near zero for the first run and 12 fF for
* the second, which lowers the I amplitude by about 1 dB.
cextra0 xcore.p0 0 1e-18
cextra180 xcore.p180 0 1e-18

.save v(ip) v(in) v(qp) v(qn)
+ v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270)
* The second self-bias loop sets the duty cycle with a time constant near
* 2.5 ns once the drive starts, so edges are read from 15 ns.
.tran 1p 21.5n 0 1p

.control
let pass = 1
while pass <= 2
  if pass = 2
    alter cextra0 = 12f
    alter cextra180 = 12f
  end
  run
  set tranplot = $curplot
  let f = @vfreq[dc]
  let vcm = @vmid[dc]
  let half = @vdd[dc]/2
  let period = 1/f
  let cycles = 12
  let tstart = 15e-9
  echo "progress: run $&pass done, reading $&cycles cycles from $&tstart"

  * Each limiter inverts. Its falling edge follows its input's rising
  * crossing and its rising edge the falling one, half a period later.
  let in_0 = 0
  let in_90 = 0
  let in_180 = 0
  let in_270 = 0
  let rise_0 = 0
  let rise_90 = 0
  let rise_180 = 0
  let rise_270 = 0
  let fall_0 = 0
  let fall_90 = 0
  let fall_180 = 0
  let fall_270 = 0
  let err = 0
  let k = 1
  while k <= cycles
    meas tran input_0 when v(xcore.p0)=vcm rise=$&k from=$&tstart
    let tfrom = input_0 - period/8
    meas tran input_90 when v(xcore.p90)=vcm rise=1 from=$&tfrom
    meas tran input_180 when v(xcore.p180)=vcm rise=1 from=$&tfrom
    meas tran input_270 when v(xcore.p270)=vcm rise=1 from=$&tfrom

    * edges of each output, lim0 on in, lim90 on qn, lim180 on ip, lim270 on qp
    meas tran output_fall_0 when v(in)=half fall=1 from=$&input_0
    meas tran output_fall_90 when v(qn)=half fall=1 from=$&input_90
    meas tran output_fall_180 when v(ip)=half fall=1 from=$&input_180
    meas tran output_fall_270 when v(qp)=half fall=1 from=$&input_270
    let h0 = input_0 + period/2
    let h90 = input_90 + period/2
    let h180 = input_180 + period/2
    let h270 = input_270 + period/2
    meas tran output_rise_0 when v(in)=half rise=1 from=$&h0
    meas tran output_rise_90 when v(qn)=half rise=1 from=$&h90
    meas tran output_rise_180 when v(ip)=half rise=1 from=$&h180
    meas tran output_rise_270 when v(qp)=half rise=1 from=$&h270

    * phase error at the outputs, as core_quad takes it
    meas tran crossing_i when v(ip)=v(in) rise=1 from=$&input_0
    meas tran crossing_q when v(qp)=v(qn) rise=1 from=$&crossing_i

    let in_0 = in_0 + input_0
    let in_90 = in_90 + input_90
    let in_180 = in_180 + input_180
    let in_270 = in_270 + input_270
    let fall_0 = fall_0 + output_fall_0 - input_0
    let fall_90 = fall_90 + output_fall_90 - input_90
    let fall_180 = fall_180 + output_fall_180 - input_180
    let fall_270 = fall_270 + output_fall_270 - input_270
    let rise_0 = rise_0 + output_rise_0 - h0
    let rise_90 = rise_90 + output_rise_90 - h90
    let rise_180 = rise_180 + output_rise_180 - h180
    let rise_270 = rise_270 + output_rise_270 - h270
    let err = err + 360*f*(crossing_q - crossing_i) - 90
    unlet input_0 input_90 input_180 input_270
    unlet output_fall_0 output_fall_90 output_fall_180 output_fall_270
    unlet output_rise_0 output_rise_90 output_rise_180 output_rise_270 crossing_i crossing_q
    let k = k + 1
  end

  * mean edge delays a chain, with common and duty parts
  let scale = 1e12/cycles
  let chain0_rise_ps = scale*rise_0
  let chain0_fall_ps = scale*fall_0
  let chain90_rise_ps = scale*rise_90
  let chain90_fall_ps = scale*fall_90
  let chain180_rise_ps = scale*rise_180
  let chain180_fall_ps = scale*fall_180
  let chain270_rise_ps = scale*rise_270
  let chain270_fall_ps = scale*fall_270
  let chain0_common_ps = (chain0_rise_ps + chain0_fall_ps)/2
  let chain90_common_ps = (chain90_rise_ps + chain90_fall_ps)/2
  let chain180_common_ps = (chain180_rise_ps + chain180_fall_ps)/2
  let chain270_common_ps = (chain270_rise_ps + chain270_fall_ps)/2
  let chain0_duty_ps = (chain0_rise_ps - chain0_fall_ps)/2
  let chain90_duty_ps = (chain90_rise_ps - chain90_fall_ps)/2
  let chain180_duty_ps = (chain180_rise_ps - chain180_fall_ps)/2
  let chain270_duty_ps = (chain270_rise_ps - chain270_fall_ps)/2

  * A differential crossing averages the rising edge of one chain and the
  * falling edge of another, so the error splits into filter and chain parts.
  let phase_error_deg = err/cycles
  let phase_ppf_deg = 360*f*((in_90 + in_270) - (in_0 + in_180))/(2*cycles) - 90
  let phase_chain_deg = 360*f*1e-12*((chain270_rise_ps + chain90_fall_ps) - (chain180_rise_ps + chain0_fall_ps))/2
  let phase_residual_deg = phase_error_deg - phase_ppf_deg - phase_chain_deg

  * DFT fundamentals at the limiter inputs, differential and one a phase
  linearize v(xcore.p0) v(xcore.p90) v(xcore.p180) v(xcore.p270)
  set linplot = $curplot
  let tstop = {$tranplot}.tstart + {$tranplot}.cycles*{$tranplot}.period
  let window = (time ge {$tranplot}.tstart)*(time lt tstop)
  let cosine = cos(2*pi*{$tranplot}.f*time)
  let sine = sin(2*pi*{$tranplot}.f*time)
  let di = v(xcore.p0) - v(xcore.p180)
  let dq = v(xcore.p90) - v(xcore.p270)
  let ai = 2*sqrt(mean(di*cosine*window)^2 + mean(di*sine*window)^2)/mean(window)
  let aq = 2*sqrt(mean(dq*cosine*window)^2 + mean(dq*sine*window)^2)/mean(window)
  let a0 = 2*sqrt(mean(v(xcore.p0)*cosine*window)^2 + mean(v(xcore.p0)*sine*window)^2)/mean(window)
  let a90 = 2*sqrt(mean(v(xcore.p90)*cosine*window)^2 + mean(v(xcore.p90)*sine*window)^2)/mean(window)
  let a180 = 2*sqrt(mean(v(xcore.p180)*cosine*window)^2 + mean(v(xcore.p180)*sine*window)^2)/mean(window)
  let a270 = 2*sqrt(mean(v(xcore.p270)*cosine*window)^2 + mean(v(xcore.p270)*sine*window)^2)/mean(window)
  let imbalance_db = 20*log10(ai/aq)
  let level_imbalance_db = 10*log10(a0*a180/(a90*a270))
  let p0_mv = 1000*a0
  setplot $tranplot
  let imbalance_db = {$linplot}.imbalance_db
  let level_imbalance_db = {$linplot}.level_imbalance_db
  let p0_mv = {$linplot}.p0_mv

  * Keep the first run's figures and the second run's chain phase.
  if pass = 1
    echo "imbalance_db = $&imbalance_db"
    echo "level_imbalance_db = $&level_imbalance_db"
    echo "p0_mv = $&p0_mv"
    echo "chain0_rise_ps = $&chain0_rise_ps"
    echo "chain0_fall_ps = $&chain0_fall_ps"
    echo "chain0_common_ps = $&chain0_common_ps"
    echo "chain0_duty_ps = $&chain0_duty_ps"
    echo "chain90_rise_ps = $&chain90_rise_ps"
    echo "chain90_fall_ps = $&chain90_fall_ps"
    echo "chain90_common_ps = $&chain90_common_ps"
    echo "chain90_duty_ps = $&chain90_duty_ps"
    echo "chain180_rise_ps = $&chain180_rise_ps"
    echo "chain180_fall_ps = $&chain180_fall_ps"
    echo "chain180_common_ps = $&chain180_common_ps"
    echo "chain180_duty_ps = $&chain180_duty_ps"
    echo "chain270_rise_ps = $&chain270_rise_ps"
    echo "chain270_fall_ps = $&chain270_fall_ps"
    echo "chain270_common_ps = $&chain270_common_ps"
    echo "chain270_duty_ps = $&chain270_duty_ps"
    echo "phase_error_deg = $&phase_error_deg"
    echo "phase_ppf_deg = $&phase_ppf_deg"
    echo "phase_chain_deg = $&phase_chain_deg"
    echo "phase_residual_deg = $&phase_residual_deg"
    set first_plot = $tranplot
  else
    echo "loaded_level_imbalance_db = $&level_imbalance_db"
    echo "loaded_phase_chain_deg = $&phase_chain_deg"
  end
  let pass = pass + 1
end

* AM-to-PM from the step in imbalance between the two runs, and from the
* first run alone where its imbalance is large enough to divide by
let step_db = level_imbalance_db - {$first_plot}.level_imbalance_db
let ampm_core_deg_per_db = (phase_chain_deg - {$first_plot}.phase_chain_deg)/step_db
echo "ampm_core_deg_per_db = $&ampm_core_deg_per_db"
let base_db = {$first_plot}.level_imbalance_db
if abs(base_db) >= 0.1
  let ampm_implied_deg_per_db = {$first_plot}.phase_chain_deg/base_db
  echo "ampm_implied_deg_per_db = $&ampm_implied_deg_per_db"
else
  echo "imbalance below 0.1 dB, no AM-to-PM implied by the first run alone"
end
.endc
.end
