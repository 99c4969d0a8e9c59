* helquad capacitor bank
* Every bit repeats the unit MIM capacitor, so the bits stay binary weighted.
.subckt helquad_capbank vdd vss tank_p tank_n trim3 trim2 trim1 trim0

* bit 3, 8 units
xcp3_0 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_1 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_2 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_3 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_4 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_5 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_6 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_7 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_0 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_1 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_2 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_3 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_4 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_5 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_6 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_7 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3 a3 trim3 b3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
xra3 a3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb3 b3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp3 bias3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn3 bias3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
xcp2_0 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp2_1 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp2_2 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp2_3 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn2_0 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn2_1 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn2_2 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn2_3 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw2 a2 trim2 b2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xra2 a2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb2 b2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp2 bias2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn2 bias2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
xcp1_0 tank_p a1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp1_1 tank_p a1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn1_0 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn1_1 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw1 a1 trim1 b1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xra1 a1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb1 b1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp1 bias1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn1 bias1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0, 1 units
xcp0_0 tank_p a0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn0_0 b0 tank_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw0 a0 trim0 b0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xra0 a0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb0 b0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp0 bias0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn0 bias0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends helquad_capbank
