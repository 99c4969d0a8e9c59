* AC-coupled inverter-chain limiter

* Input coupling and inverter 1, self-biased through fb
.subckt helquad_limiter_front vdd vss in d fb
xcc gate in sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 168 fF, 4.2x the first gate with Miller and its drawn wiring at ff_cold; met3 plate on in
xrf1 fb rfb vss sky130_fd_pr__res_high_po w=0.35 l=24.5 $ 2 x 25 kohm, loop pole far below 2.4 GHz
xrf2 rfb gate vss sky130_fd_pr__res_high_po w=0.35 l=24.5
xn1 d gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 1.5 units, fanout 0.67 for gain
xp1 d gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ lvt for headroom at ss, -40 C
.ends helquad_limiter_front

* Second coupling and inverter 2, self-biased through fb
.subckt helquad_limiter_second vdd vss d o2 fb
xcc gate d sky130_fd_pr__cap_mim_m3_1 w=6.6 l=12.6 $ 173 fF, 4.2x the second gate with Miller, its drawn wiring and the park device at ff_cold; met3 plate on d; 6.6 wide to fit between the rails
xrf1 fb rfb vss sky130_fd_pr__res_high_po w=0.35 l=24.5 $ 2 x 25 kohm, as inverter 1
xrf2 rfb gate vss sky130_fd_pr__res_high_po w=0.35 l=24.5
xn2 o2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ one unit, offset absorbed by its own bias
xp2 o2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
.ends helquad_limiter_second

* Inverters 3 to 5
.subckt helquad_limiter_chain vdd vss o2 out
xn3 o3 o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 1.5 units as inverter 2, more gain into o3 at the slow corners, first DC-coupled trip point
xp3 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
xn4 o4 o3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp4 o4 o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xn5 out o4 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ drives 30 fF
xp5 out o4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
.ends helquad_limiter_chain

.subckt helquad_limiter vdd vss in out
xfront vdd vss in d d helquad_limiter_front
xsecond vdd vss d o2 o2 helquad_limiter_second
xchain vdd vss o2 out helquad_limiter_chain
.ends helquad_limiter
