* helquad VCO core and varactor
.subckt helquad_vco vdd vss tail tank_p tank_n vtune

* cross-coupled NMOS pair
xmn_p tank_p tank_n tail tail sky130_fd_pr__nfet_01v8_lvt w=375 l=0.35 nf=75 ad=55.1 as=55.1 pd=402 ps=402
xmn_n tank_n tank_p tail tail sky130_fd_pr__nfet_01v8_lvt w=375 l=0.35 nf=75 ad=55.1 as=55.1 pd=402 ps=402

* cross-coupled PMOS pair
xmp_p tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.35 nf=128 ad=92.8 as=94.25 pd=677.1 ps=687.7
xmp_n tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.35 nf=128 ad=92.8 as=94.25 pd=677.1 ps=687.7

* varactor coupling
xcc_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcc_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* varactor gate bias to vss
xrg_p gate_p vss vss sky130_fd_pr__res_high_po w=0.35 l=51
xrg_n gate_n vss vss sky130_fd_pr__res_high_po w=0.35 l=51

* inversion-mode varactor pair, well on vdd
xvar_p vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xvar_n vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* fixed tank capacitor, two plates reversed for symmetry
xcf_a tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1
xcf_b tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1

* estimated wire load of the tank nets
c_wire_p tank_p vss 15f
c_wire_n tank_n vss 15f

.ends helquad_vco
