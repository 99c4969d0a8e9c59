VCO device characterisation at 2.442 GHz

.param fo=2.442e9

* supply and tuning
vdd vdd 0 {vdd}
vtune vt 0 0

* unit MIM capacitor, driven from an AC source
vmim m1 0 dc 0 ac 1
xmim m1 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* raw varactor, gate at 0 V
vvar g1 0 dc 0 ac 1
xvar vt g1 vt vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=6.525 as=7.83 pd=47.16 ps=56.6

* switch on: gate high, channel at 0 V
vsw s1 0 dc 0 ac 1
xsw s1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* switch off: gate low, drain at vdd
vsoff s2 0 dc {vdd} ac 1
xsoff s2 0 s3 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vs3 s3 0 {vdd}

* diode-connected core candidates at 1 mA, NMOS source at 0.3 V with body on vss
vsrc_n ns 0 0.3
in40 vdd n40 1m
xn40 n40 n40 ns 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
inb40 vdd nb40 1m
xnb40 nb40 nb40 ns ns sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
in80 vdd n80 1m
xn80 n80 n80 ns 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
inb80 vdd nb80 1m
xnb80 nb80 nb80 ns ns sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
in160 vdd n160 1m
xn160 n160 n160 ns 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
inb160 vdd nb160 1m
xnb160 nb160 nb160 ns ns sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
in320 vdd n320 1m
xn320 n320 n320 ns 0 sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
inb320 vdd nb320 1m
xnb320 nb320 nb320 ns ns sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
ip80_35 p80_35 0 1m
xp80_35 p80_35 p80_35 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
ip160_35 p160_35 0 1m
xp160_35 p160_35 p160_35 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
ip320_35 p320_35 0 1m
xp320_35 p320_35 p320_35 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
ip640_35 p640_35 0 1m
xp640_35 p640_35 p640_35 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.35 nf=128 ad=92.8 as=94.25 pd=677.1 ps=687.7
ip80_50 p80_50 0 1m
xp80_50 p80_50 p80_50 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
ip160_50 p160_50 0 1m
xp160_50 p160_50 p160_50 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
ip320_50 p320_50 0 1m
xp320_50 p320_50 p320_50 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
ip640_50 p640_50 0 1m
xp640_50 p640_50 p640_50 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=128 ad=92.8 as=94.25 pd=677.1 ps=687.7
ip80_100 p80_100 0 1m
xp80_100 p80_100 p80_100 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
ip160_100 p160_100 0 1m
xp160_100 p160_100 p160_100 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
ip320_100 p320_100 0 1m
xp320_100 p320_100 p320_100 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
ip640_100 p640_100 0 1m
xp640_100 p640_100 p640_100 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=128 ad=92.8 as=94.25 pd=677.1 ps=687.7
inl18 vdd nl18 1m
xnl18 nl18 nl18 ns ns sky130_fd_pr__nfet_01v8_lvt w=192 l=0.18 nf=38 ad=27.84 as=29.31 pd=203 ps=213.7
inl25 vdd nl25 1m
xnl25 nl25 nl25 ns ns sky130_fd_pr__nfet_01v8_lvt w=265 l=0.25 nf=53 ad=39.15 as=39.15 pd=285.7 ps=285.7
inl35 vdd nl35 1m
xnl35 nl35 nl35 ns ns sky130_fd_pr__nfet_01v8_lvt w=375 l=0.35 nf=75 ad=55.1 as=55.1 pd=402 ps=402
inl50 vdd nl50 1m
xnl50 nl50 nl50 ns ns sky130_fd_pr__nfet_01v8_lvt w=535 l=0.5 nf=107 ad=78.3 as=78.3 pd=571.3 ps=571.3

.csparam vsup={vdd}

.control
  let w0 = 2*pi*2.442e9
  let nstep = 12
  let k = 0
  op
  let vgs_n40 = v(n40)-0.3
  let vgs_nb40 = v(nb40)-0.3
  let vgs_n80 = v(n80)-0.3
  let vgs_nb80 = v(nb80)-0.3
  let vgs_n160 = v(n160)-0.3
  let vgs_nb160 = v(nb160)-0.3
  let vgs_n320 = v(n320)-0.3
  let vgs_nb320 = v(nb320)-0.3
  let vsg_p80_35 = v(vdd)-v(p80_35)
  let vsg_p160_35 = v(vdd)-v(p160_35)
  let vsg_p320_35 = v(vdd)-v(p320_35)
  let vsg_p640_35 = v(vdd)-v(p640_35)
  let vsg_p80_50 = v(vdd)-v(p80_50)
  let vsg_p160_50 = v(vdd)-v(p160_50)
  let vsg_p320_50 = v(vdd)-v(p320_50)
  let vsg_p640_50 = v(vdd)-v(p640_50)
  let vsg_p80_100 = v(vdd)-v(p80_100)
  let vsg_p160_100 = v(vdd)-v(p160_100)
  let vsg_p320_100 = v(vdd)-v(p320_100)
  let vsg_p640_100 = v(vdd)-v(p640_100)
  echo "vgs_n40 = $&vgs_n40"
  echo "vgs_nb40 = $&vgs_nb40"
  echo "vgs_n80 = $&vgs_n80"
  echo "vgs_nb80 = $&vgs_nb80"
  echo "vgs_n160 = $&vgs_n160"
  echo "vgs_nb160 = $&vgs_nb160"
  echo "vgs_n320 = $&vgs_n320"
  echo "vgs_nb320 = $&vgs_nb320"
  echo "vsg_p80_35 = $&vsg_p80_35"
  echo "vsg_p160_35 = $&vsg_p160_35"
  echo "vsg_p320_35 = $&vsg_p320_35"
  echo "vsg_p640_35 = $&vsg_p640_35"
  echo "vsg_p80_50 = $&vsg_p80_50"
  echo "vsg_p160_50 = $&vsg_p160_50"
  echo "vsg_p320_50 = $&vsg_p320_50"
  echo "vsg_p640_50 = $&vsg_p640_50"
  echo "vsg_p80_100 = $&vsg_p80_100"
  echo "vsg_p160_100 = $&vsg_p160_100"
  echo "vsg_p320_100 = $&vsg_p320_100"
  echo "vsg_p640_100 = $&vsg_p640_100"
  let vgs_nl18 = v(nl18)-0.3
  let vgs_nl25 = v(nl25)-0.3
  let vgs_nl35 = v(nl35)-0.3
  let vgs_nl50 = v(nl50)-0.3
  echo "vgs_nl18 = $&vgs_nl18"
  echo "vgs_nl25 = $&vgs_nl25"
  echo "vgs_nl35 = $&vgs_nl35"
  echo "vgs_nl50 = $&vgs_nl50"
  ac lin 1 2.442e9 2.442e9
  let cmim = -imag(i(vmim))/w0
  print cmim
  let ron = real(1/(-i(vsw)))
  print ron
  let coff = -imag(i(vsoff))/w0
  print coff
  while k le nstep
    let vt = k*vsup/nstep
    alter vtune dc = vt
    ac lin 1 2.442e9 2.442e9
    let y = -i(vvar)
    let cv = imag(y)/w0
    let qv = imag(y)/real(y)
    echo "vtune $&vt cvar_ff $&cv qvar $&qv"
    let k = k + 1
  end
.endc
.end
