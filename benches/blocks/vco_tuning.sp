VCO tuning over the trim codes and vtune

* supply, tail stand-in and tuning voltage
vdd vdd 0 {vdd}
itail tail 0 2m
vtune vtune 0 0

* trim word through 1 kohm
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

* tank
xcoil tank_p tank_n 0 helquad_coil
xvco vdd 0 tail tank_p tank_n vtune helquad_vco
xbank vdd 0 tank_p tank_n trim3 trim2 trim1 trim0 helquad_capbank

* buffer input load stand-in
xcbp tank_p bufg_p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xcbn tank_n bufg_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
cgp bufg_p 0 200f
cgn bufg_n 0 200f
rgp bufg_p 0 20k
rgn bufg_n 0 20k

* Kick the tank with 0.8 pC instead of an .ic on the tank nodes. The coil
* shorts the tank at DC, so an .ic across it would start a 130 mA coil current.
ikick tank_n tank_p pwl(0 0 10p 20m 40p 20m 50p 0)

.save v(tank_p) v(tank_n) v(tail) v(xbank.a3)
.csparam vsup={vdd}

.control
  let ncode = 16
  let fv0 = vector(16)
  let fv1 = vector(16)
  let ov = vector(15)
  let code = 0
  let side = 0
  let vt = 0
  let fnow = 0
  let amp = 0
  let vtl = 0
  let omin = 1e3
  let ocode = 0
  let onow = 0
  let fmid = 0
  let amid = 0
  let tmid = 0
  let wmid = 0
  let t1 = 0
  let t2 = 0
  let nwin = 0
  let h1 = 0
  let h3 = 0
  let hd3 = 0
  let apk = 0
  let alo = 10
  let tpk = 0
  let snow = 0
  let smin = 1e3

  * sweep every code at vtune = 0 and vtune = vdd
  while code lt ncode
    alter vtrim3 dc = floor(code/8)*vsup
    alter vtrim2 dc = (floor(code/4)-2*floor(code/8))*vsup
    alter vtrim1 dc = (floor(code/2)-2*floor(code/4))*vsup
    alter vtrim0 dc = (code-2*floor(code/2))*vsup
    let side = 0
    while side lt 2
      let vt = side*vsup
      alter vtune dc = vt
      tran 2p 12n 0 2p
      let vd = v(tank_p) - v(tank_n)
      meas tran mc1 when vd=0 rise=1 from=4n
      meas tran mc2 when vd=0 rise=11 from=4n
      meas tran mhi max vd from=4n to=12n
      meas tran mlo min vd from=4n to=12n
      meas tran mtail avg v(tail) from=4n to=12n
      let fnow = 10e-9/(mc2 - mc1)
      let amp = (mhi - mlo)/2
      let vtl = mtail
      meas tran mapk max v(xbank.a3) from=4n to=12n
      meas tran mtpk max v(tank_p) from=4n to=12n
      meas tran malo min v(xbank.a3) from=4n to=12n
      if mapk gt apk
        let apk = mapk
      end
      if code lt 8
        if malo lt alo
          let alo = malo
        end
      end
      if mtpk gt tpk
        let tpk = mtpk
      end
      if side eq 0
        let fv0[code] = fnow
      else
        let fv1[code] = fnow
      end
      echo "progress: code $&code vtune $&vt f_ghz $&fnow amp_v $&amp tail_v $&vtl"
      destroy all
      let side = side + 1
    end
    let code = code + 1
  end

  * overlap of adjacent codes, in MHz
  let code = 0
  while code lt ncode - 1
    let onow = 1e3*(fv0[code+1] - fv1[code])
    let ov[code] = onow
    let snow = (fv0[code] - fv1[code])/(fv0[code] - fv0[code+1])
    echo "progress: overlap codes $&code and next $&onow MHz, varactor span $&snow steps"
    if snow lt smin
      let smin = snow
    end
    if onow lt omin
      let omin = onow
      let ocode = code
    end
    let code = code + 1
  end

  * code 8 at mid tune
  alter vtrim3 dc = vsup
  alter vtrim2 dc = 0
  alter vtrim1 dc = 0
  alter vtrim0 dc = 0
  alter vtune dc = vsup/2
  tran 2p 12n 0 2p
  let vd = v(tank_p) - v(tank_n)
  meas tran mc1 when vd=0 rise=1 from=4n
  meas tran mc2 when vd=0 rise=11 from=4n
  meas tran mhi max vd from=4n to=12n
  meas tran mlo min vd from=4n to=12n
  meas tran mtail avg v(tail) from=4n to=12n
  let fmid = 10e-9/(mc2 - mc1)
  let amid = (mhi - mlo)/2
  let tmid = mtail

  * fundamental and 3rd harmonic over the same ten cycles
  let wmid = 2*pi*fmid*1e9
  let t1 = mc1
  let t2 = mc2
  linearize vd
  let win = (time ge t1)*(time lt t2)
  let nwin = mean(win)
  let h1 = 2*sqrt(mean(vd*cos(wmid*time)*win)^2 + mean(vd*sin(wmid*time)*win)^2)/nwin
  let h3 = 2*sqrt(mean(vd*cos(3*wmid*time)*win)^2 + mean(vd*sin(3*wmid*time)*win)^2)/nwin
  let hd3 = 100*h3/h1

  * figures
  let f0lo = fv0[0]
  let f0hi = fv1[0]
  let f8lo = fv0[8]
  let f8hi = fv1[8]
  let f15lo = fv0[15]
  let f15hi = fv1[15]
  echo "f_high_ghz = $&f0lo"
  echo "f_low_ghz = $&f15hi"
  echo "f_c0_vdd_ghz = $&f0hi"
  echo "f_c8_v0_ghz = $&f8lo"
  echo "f_c8_vdd_ghz = $&f8hi"
  echo "f_c15_v0_ghz = $&f15lo"
  echo "f_c8_mid_ghz = $&fmid"
  echo "overlap_min_mhz = $&omin"
  echo "overlap_min_code = $&ocode"
  let o0 = ov[0]
  let o7 = ov[7]
  let o14 = ov[14]
  echo "overlap_c0_mhz = $&o0"
  echo "overlap_c7_mhz = $&o7"
  echo "overlap_c14_mhz = $&o14"
  echo "span_min_steps = $&smin"
  echo "amp_c8_mid_v = $&amid"
  echo "tail_c8_mid_v = $&tmid"
  echo "h1_c8_mid_v = $&h1"
  echo "hd3_c8_mid_pct = $&hd3"
  echo "bank_off_peak_v = $&apk"
  echo "bank_off_low_v = $&alo"
  echo "tank_peak_v = $&tpk"
.endc
.end
