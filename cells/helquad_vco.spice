* helquad VCO core and varactor
.subckt helquad_vco vdd vss tail tank_p tank_n vtune

* cross-coupled NMOS pair
* The pair sits in an isolated p-well with its body on tail. Without the tie the
* body effect costs 48 mV and the stack no longer closes at ss, -40 C, 1.62 V.
xmn_p tank_p tank_n tail tail sky130_fd_pr__nfet_01v8_lvt w=375 l=0.35 nf=75 ad=55.1 as=55.1 pd=402 ps=402  $ 0.65 V at 1 mA, ss_cold
xmn_n tank_n tank_p tail tail sky130_fd_pr__nfet_01v8_lvt w=375 l=0.35 nf=75 ad=55.1 as=55.1 pd=402 ps=402  $ 0.65 V at 1 mA, ss_cold

* cross-coupled PMOS pair
xmp_p tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8  $ 0.68 V at 1 mA, ss_cold; narrow for tank swing at ff, 125 C
xmp_n tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8  $ 0.68 V at 1 mA, ss_cold; narrow for tank swing at ff, 125 C

* varactor coupling
xcc_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75  $ 3x varactor maximum
xcc_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75  $ 3x varactor maximum

* varactor gate bias to vss
xrg_p gate_p vss vss sky130_fd_pr__res_high_po w=0.35 l=51  $ 50 kohm, 0.2 % of tank loss
xrg_n gate_n vss vss sky130_fd_pr__res_high_po w=0.35 l=51  $ 50 kohm, 0.2 % of tank loss

* inversion-mode varactor pair, well on vdd
xvar_p vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=98 l=0.5 nf=20 ad=14.21 as=15.63 pd=103.8 ps=114.2  $ span 1.7 LSB at ss_cold
xvar_n vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=98 l=0.5 nf=20 ad=14.21 as=15.63 pd=103.8 ps=114.2  $ span 1.7 LSB at ss_cold

* fixed tank capacitor, plates reversed for symmetry
xcf_a tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0  $ code 0 at 2.73 GHz, tt
xcf_b tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0  $ code 0 at 2.73 GHz, tt

* estimated wire load of the tank nets
c_wire_p tank_p vss 15f
c_wire_n tank_n vss 15f

.ends helquad_vco
