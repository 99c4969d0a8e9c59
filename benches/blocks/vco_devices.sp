VCO device and bank characterisation at 2.442 GHz

* supply and tuning
vdd vdd 0 {vdd}
vtune vtune 0 0

* capacitor bank, driven differentially
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k
xbank vdd 0 bank_p bank_n trim3 trim2 trim1 trim0 helquad_capbank
iac_bank bank_n bank_p dc 0 ac 1
rdc_p bank_p 0 10meg
rdc_n bank_n 0 10meg

* one varactor side as drawn in helquad_vco, driven at the tank end
vvar var_t 0 dc 0 ac 1
xcc var_t var_g sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75
xrg var_g 0 0 sky130_fd_pr__res_high_po w=0.35 l=51
xvar vtune var_g vtune vdd sky130_fd_pr__pfet_01v8 w=98 l=0.5 nf=20 ad=14.21 as=15.63 pd=103.8 ps=114.2

* diode-connected core devices at 1 mA each, NMOS source at 0.3 V
vsrc_n ns 0 0.3
in160 vdd n160 1m
xn160 n160 n160 ns ns sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
in375 vdd n375 1m
xn375 n375 n375 ns ns sky130_fd_pr__nfet_01v8_lvt w=375 l=0.35 nf=75 ad=55.1 as=55.1 pd=402 ps=402
in375v vdd n375v 1m
xn375v n375v n375v ns 0 sky130_fd_pr__nfet_01v8_lvt w=375 l=0.35 nf=75 ad=55.1 as=55.1 pd=402 ps=402
ip320 p320 0 1m
xp320 p320 p320 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=64 ad=46.4 as=47.85 pd=339.8 ps=350.4
ip480 p480 0 1m
xp480 p480 p480 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4
ip640 p640 0 1m
xp640 p640 p640 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.35 nf=128 ad=92.8 as=94.25 pd=677.1 ps=687.7
ip640l p640l 0 1m
xp640l p640l p640l vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=128 ad=92.8 as=94.25 pd=677.1 ps=687.7

.csparam vsup={vdd}

.control
  let w0 = 2*pi*2.442e9
  let code = 0
  let k = 0
  let nstep = 6
  let vt = 0
  let cnow = 0
  let qnow = 0
  let c0 = 0
  let c15 = 0
  let lsb = 0
  let vgs_n160_bt = 0
  let vgs_n375_bt = 0
  let vgs_n375 = 0
  let vsg_p320 = 0
  let vsg_p480 = 0
  let vsg_p640 = 0
  let vsg_p640l = 0

  * core device drops
  op
  let vgs_n160_bt = v(n160) - 0.3
  let vgs_n375_bt = v(n375) - 0.3
  let vgs_n375 = v(n375v) - 0.3
  let vsg_p320 = vsup - v(p320)
  let vsg_p480 = vsup - v(p480)
  let vsg_p640 = vsup - v(p640)
  let vsg_p640l = vsup - v(p640l)
  echo "vgs_n160_bt_v = $&vgs_n160_bt"
  echo "vgs_n375_bt_v = $&vgs_n375_bt"
  echo "vgs_n375_v = $&vgs_n375"
  echo "vsg_p320_v = $&vsg_p320"
  echo "vsg_p480_v = $&vsg_p480"
  echo "vsg_p640_v = $&vsg_p640"
  echo "vsg_p640_l0p5_v = $&vsg_p640l"

  * bank capacitance and Q at codes 0, 1, 8 and 15
  foreach c 0 1 8 15
    let code = $c
    alter vtrim3 dc = floor(code/8)*vsup
    alter vtrim2 dc = (floor(code/4)-2*floor(code/8))*vsup
    alter vtrim1 dc = (floor(code/2)-2*floor(code/4))*vsup
    alter vtrim0 dc = (code-2*floor(code/2))*vsup
    ac lin 1 2.442e9 2.442e9
    let y = 1/(v(bank_p) - v(bank_n))
    let cnow = 1e15*imag(y)/w0
    let qnow = imag(y)/real(y)
    echo "progress: bank code $c cdiff_ff $&cnow q $&qnow"
    if code eq 0
      let c0 = cnow
    end
    if code eq 15
      let c15 = cnow
    end
    destroy all
  end
  let lsb = (c15 - c0)/15
  echo "bank_lsb_ff = $&lsb"
  echo "bank_off_ff = $&c0"

  * varactor side, tank end, against vtune
  while k le nstep
    let vt = k*vsup/nstep
    alter vtune dc = vt
    ac lin 1 2.442e9 2.442e9
    let y = -i(vvar)
    let cnow = 1e15*imag(y)/w0
    let qnow = imag(y)/real(y)
    echo "progress: varactor vtune $&vt cside_ff $&cnow q $&qnow"
    destroy all
    let k = k + 1
  end
.endc
.end
