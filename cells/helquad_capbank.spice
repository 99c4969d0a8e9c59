* helquad capacitor bank
.subckt helquad_capbank vdd vss tank_p tank_n trim3 trim2 trim1 trim0

* off level at 0.7 vdd
* The inverters pull up to a divider rather than to vdd. An off node rides 0.4 V
* above its bias, which put 2.4 V across the switch oxide at ff_cold.
xrtop vdd vhigh vss sky130_fd_pr__res_high_po w=0.35 l=61  $ 9 uA in total
xrbot vhigh vss vss sky130_fd_pr__res_high_po w=0.35 l=143

* bit 3, 8 unit capacitors a side
* Every bit repeats the 108 fF unit, so the weights stay binary despite MIM edge growth.
xcp3_0 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp3_1 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp3_2 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp3_3 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp3_4 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp3_5 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp3_6 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp3_7 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn3_0 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn3_1 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn3_2 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn3_3 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn3_4 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn3_5 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn3_6 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn3_7 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xsw3 a3 trim3 b3 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9  $ Q about 30 at tt
xra3 a3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=51  $ 50 kohm, light load when off
xrb3 b3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp3 bias3 trim3 vhigh vhigh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, drives resistors only
xinn3 bias3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 unit capacitors a side
xcp2_0 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp2_1 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp2_2 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp2_3 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn2_0 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn2_1 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn2_2 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn2_3 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xsw2 a2 trim2 b2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ width follows the bit
xra2 a2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb2 b2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp2 bias2 trim2 vhigh vhigh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn2 bias2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 unit capacitors a side
xcp1_0 tank_p a1 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcp1_1 tank_p a1 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn1_0 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn1_1 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xsw1 a1 trim1 b1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ width follows the bit
xra1 a1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb1 b1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp1 bias1 trim1 vhigh vhigh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn1 bias1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0, 1 unit capacitor a side
xcp0_0 tank_p a0 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcn0_0 b0 tank_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xsw0 a0 trim0 b0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ width follows the bit
xra0 a0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb0 b0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp0 bias0 trim0 vhigh vhigh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn0 bias0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends helquad_capbank
