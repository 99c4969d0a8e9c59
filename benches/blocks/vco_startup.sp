VCO start-up and small-signal margin

* supply, tail stand-in, code 8 and mid tune
vdd vdd 0 {vdd}
itail tail 0 2m
vtune vtune 0 {vdd/2}
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

* oscillator under test
xcoil tank_p tank_n 0 helquad_coil
xvco vdd 0 tail tank_p tank_n vtune helquad_vco
xbank vdd 0 tank_p tank_n trim3 trim2 trim1 trim0 helquad_capbank
xcbp tank_p bufg_p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xcbn tank_n bufg_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
cgp bufg_p 0 200f
cgn bufg_n 0 200f
rgp bufg_p 0 20k
rgn bufg_n 0 20k

* Release the tank with 2.1 fC, about 1 mV across the tank capacitance
ikick tank_n tank_p pwl(0 0 1p 0.1m 21p 0.1m 22p 0)

* core copy, DC fed through 1 H so that only its own admittance is seen at 2.442 GHz
itail2 tail2 0 2m
xvco2 vdd 0 tail2 core_p core_n vtune helquad_vco
lfeed core_p core_n 1
iac_core core_n core_p dc 0 ac 1

* passive copy: coil, bank and buffer load
xcoil3 pass_p pass_n 0 helquad_coil
xbank3 vdd 0 pass_p pass_n trim3 trim2 trim1 trim0 helquad_capbank
xcbp3 pass_p bufg3_p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xcbn3 pass_n bufg3_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
cgp3 bufg3_p 0 200f
cgn3 bufg3_n 0 200f
rgp3 bufg3_p 0 20k
rgn3 bufg3_n 0 20k
iac_pass pass_n pass_p dc 0 ac 1
* DC path for the floating passive copy
rdc_p pass_p 0 10meg
rdc_n pass_n 0 10meg

.csparam vsup={vdd}

.save v(tank_p) v(tank_n) v(tail) v(core_p) v(core_n) v(pass_p) v(pass_n)

.control
  let tdc = 0
  let cmdc = 0
  let gcore = 0
  let gpass = 0
  let margin = 0
  let afin = 0
  let aearly = 0
  let drift = 0
  let th = 0
  let tavg = 0
  let tmin = 0
  let top = 0

  * operating point
  op
  let tdc = v(tail)
  let cmdc = v(tank_p)

  * small-signal conductances at 2.442 GHz
  ac lin 1 2.442e9 2.442e9
  let gcore = -1e3*real(1/(v(core_p) - v(core_n)))
  let gpass = 1e3*real(1/(v(pass_p) - v(pass_n)))
  let margin = gcore/gpass

  * start-up from the kick
  tran 5p 60n 0 5p
  let vd = v(tank_p) - v(tank_n)
  meas tran mhi max vd from=40n to=60n
  meas tran mlo min vd from=40n to=60n
  meas tran mhie max vd from=30n to=40n
  meas tran mloe min vd from=30n to=40n
  meas tran mtail avg v(tail) from=40n to=60n
  meas tran mtmin min v(tail) from=40n to=60n
  meas tran mtop max v(tank_p) from=40n to=60n
  let afin = (mhi - mlo)/2
  let aearly = (mhie - mloe)/2
  let drift = 100*abs(afin - aearly)/afin
  let th = 0.9*afin
  let tavg = mtail
  let tmin = mtmin
  let top = mtop - vsup
  meas tran mstart when vd=$&th rise=1
  let tstart = 1e9*mstart

  echo "tail_dc_v = $&tdc"
  echo "tank_cm_dc_v = $&cmdc"
  echo "g_core_ms = $&gcore"
  echo "g_loss_ms = $&gpass"
  echo "startup_margin = $&margin"
  echo "amp_final_v = $&afin"
  echo "amp_drift_pct = $&drift"
  echo "tail_osc_avg_v = $&tavg"
  echo "tail_osc_min_v = $&tmin"
  echo "tank_top_over_vdd_v = $&top"
  echo "start_ns = $&tstart"
.endc
.end
