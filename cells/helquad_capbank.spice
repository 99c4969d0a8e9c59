* helquad capacitor bank
.subckt helquad_capbank vdd vss tank_p tank_n trim3 trim2 trim1 trim0

* off level at 0.7 vdd
* The inverters pull up to a divider rather than to vdd. An off node rides 0.4 V
* above its bias, which put 2.4 V across the switch oxide at ff_cold.
xrtop vdd vhigh vss sky130_fd_pr__res_high_po w=0.35 l=61  $ 9 uA in total
xrbot vhigh vss vss sky130_fd_pr__res_high_po w=0.35 l=143

* bit 3, 8 unit capacitors a side
* Every bit repeats the 134 fF unit, so the weights stay binary despite MIM edge growth.
* The unit is sized so that code 15 reaches 2.400 GHz at ss, -40 C and 1.62 V with
* low MIM, where the varactor inverts least.
xcp3_0 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp3_1 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp3_2 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp3_3 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp3_4 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp3_5 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp3_6 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp3_7 tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn3_0 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn3_1 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn3_2 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn3_3 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn3_4 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn3_5 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn3_6 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn3_7 b3 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xsw3 a3 trim3 b3 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2  $ Q about 30 at tt, 18 at ss_hot
xra3 a3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=51  $ 50 kohm, light load when off
xrb3 b3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp3 bias3 trim3 vhigh vhigh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, drives resistors only
xinn3 bias3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 unit capacitors a side
xcp2_0 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp2_1 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp2_2 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp2_3 tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn2_0 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn2_1 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn2_2 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn2_3 b2 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xsw2 a2 trim2 b2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4  $ width follows the bit
xra2 a2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb2 b2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp2 bias2 trim2 vhigh vhigh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn2 bias2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 unit capacitors a side
xcp1_0 tank_p a1 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcp1_1 tank_p a1 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn1_0 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn1_1 b1 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xsw1 a1 trim1 b1 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48  $ width follows the bit
xra1 a1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb1 b1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp1 bias1 trim1 vhigh vhigh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn1 bias1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0, 1 unit capacitor a side
xcp0_0 tank_p a0 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xcn0_0 b0 tank_n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xsw0 a0 trim0 b0 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74  $ width follows the bit
xra0 a0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=51
xrb0 b0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=51
xinp0 bias0 trim0 vhigh vhigh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn0 bias0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends helquad_capbank
