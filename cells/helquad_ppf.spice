* Two-stage RC poly-phase filter

.subckt helquad_ppf in_p in_n ref p0 p90 p180 p270 vss

* stage 1 resistors, one segment each
xr1_0 in_p m0 vss sky130_fd_pr__res_high_po w=2.85 l=11.96 $ 1473 ohm at tt with heads, as three 3.13 um units; no inner node
xr1_90 ref m90 vss sky130_fd_pr__res_high_po w=2.85 l=11.96
xr1_180 in_n m180 vss sky130_fd_pr__res_high_po w=2.85 l=11.96
xr1_270 ref m270 vss sky130_fd_pr__res_high_po w=2.85 l=11.96

* stage 1 capacitors, 7 x 7.7 fF each, with 3.8 fF of drawn wiring beside each leg 57.8 fF (pole 1.85 GHz)
xc1_0_1 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81 $ 7.7 fF unit, 7:4 sets the stagger; 1.875 um less the drawn parallel wiring (6.6 %), never the shunt
xc1_0_2 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_0_3 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_0_4 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_0_5 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_0_6 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_0_7 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_90_1 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_90_2 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_90_3 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_90_4 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_90_5 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_90_6 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_90_7 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_180_1 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_180_2 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_180_3 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_180_4 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_180_5 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_180_6 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_180_7 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
* ring closure, placed and routed like the other three
xc1_270_1 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_270_2 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_270_3 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_270_4 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_270_5 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_270_6 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc1_270_7 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81

* stage 2 resistors, one segment each
xr2_0 m0 p0 vss sky130_fd_pr__res_high_po w=2.85 l=11.96 $ same segment as stage 1
xr2_90 m90 p90 vss sky130_fd_pr__res_high_po w=2.85 l=11.96
xr2_180 m180 p180 vss sky130_fd_pr__res_high_po w=2.85 l=11.96
xr2_270 m270 p270 vss sky130_fd_pr__res_high_po w=2.85 l=11.96

* stage 2 capacitors, 4 x 7.7 fF each, with 2.15 fF of drawn wiring beside each leg 33.0 fF (pole 3.23 GHz)
xc2_0_1 p0 m90 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81 $ same unit as stage 1
xc2_0_2 p0 m90 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_0_3 p0 m90 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_0_4 p0 m90 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_90_1 p90 m180 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_90_2 p90 m180 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_90_3 p90 m180 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_90_4 p90 m180 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_180_1 p180 m270 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_180_2 p180 m270 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_180_3 p180 m270 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_180_4 p180 m270 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
* ring closure, placed and routed like the other three
xc2_270_1 p270 m0 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_270_2 p270 m0 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_270_3 p270 m0 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xc2_270_4 p270 m0 sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81

.ends helquad_ppf
