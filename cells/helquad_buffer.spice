* helquad buffer

.subckt helquad_buffer vdd vss tank_p tank_n tail vg out_p out_n

* input divider
xccp tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 $ 147 fF, 12 % more gate swing for the limiters at slow corners
xccn tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 $ 147 fF
xcdp gate_p vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ gate at 0.34 V peak differential
xcdn gate_n vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8

* gate bias
xrbp vg gate_p vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20k, no tank loading
xrbn vg gate_n vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20k, no tank loading

* input pair
* The pair is short and narrow, so it runs velocity saturated where its gm is nearly flat. That gives
* less 3rd harmonic for the headroom than a wide pair with more degeneration.
xm1 out_n gate_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 94 uA/um, lvt for headroom
xm2 out_p gate_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 94 uA/um, lvt for headroom

* degeneration
xrsp src_p tail vss sky130_fd_pr__res_high_po w=11.4 l=0.2 $ 43 Ohm
xrsn src_n tail vss sky130_fd_pr__res_high_po w=11.4 l=0.2 $ 43 Ohm

* loads
xrlp vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=1.91 $ 360 Ohm, filter drive at ss_hot without more current
xrln vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=1.91 $ 360 Ohm

* estimated wire load
cwop out_p vss 5f
cwon out_n vss 5f
cwgp gate_p vss 3f
cwgn gate_n vss 3f

.ends helquad_buffer
