* Two-stage RC poly-phase filter

.subckt helquad_ppf in_p in_n ref p0 p90 p180 p270 vss

* stage 1 resistors, 3 x 500 ohm each
xr1_0a in_p r1_0a vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit, head included, w for matching
xr1_0b r1_0a r1_0b vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_0c r1_0b m0 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_90a ref r1_90a vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_90b r1_90a r1_90b vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_90c r1_90b m90 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_180a in_n r1_180a vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_180b r1_180a r1_180b vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_180c r1_180b m180 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_270a ref r1_270a vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_270b r1_270a r1_270b vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1_270c r1_270b m270 vss sky130_fd_pr__res_high_po w=2.85 l=3.13

* stage 1 capacitors, 7 x 8.2 fF each (pole 1.85 GHz)
xc1_0_1 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875 $ 8.2 fF unit, 7:4 sets the stagger
xc1_0_2 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_0_3 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_0_4 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_0_5 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_0_6 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_0_7 m0 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_90_1 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_90_2 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_90_3 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_90_4 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_90_5 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_90_6 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_90_7 m90 in_n sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_180_1 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_180_2 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_180_3 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_180_4 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_180_5 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_180_6 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_180_7 m180 ref sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
* ring closure, placed and routed like the other three
xc1_270_1 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_270_2 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_270_3 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_270_4 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_270_5 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_270_6 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc1_270_7 m270 in_p sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875

* estimated wire load, inner nodes
cw0 m0 vss 2f
cw90 m90 vss 2f
cw180 m180 vss 2f
cw270 m270 vss 2f

* stage 2 resistors, 3 x 500 ohm each
xr2_0a m0 r2_0a vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ same unit as stage 1
xr2_0b r2_0a r2_0b vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_0c r2_0b p0 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_90a m90 r2_90a vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_90b r2_90a r2_90b vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_90c r2_90b p90 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_180a m180 r2_180a vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_180b r2_180a r2_180b vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_180c r2_180b p180 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_270a m270 r2_270a vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_270b r2_270a r2_270b vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2_270c r2_270b p270 vss sky130_fd_pr__res_high_po w=2.85 l=3.13

* stage 2 capacitors, 4 x 8.2 fF each (pole 3.23 GHz)
xc2_0_1 p0 m90 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875 $ same unit as stage 1
xc2_0_2 p0 m90 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_0_3 p0 m90 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_0_4 p0 m90 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_90_1 p90 m180 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_90_2 p90 m180 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_90_3 p90 m180 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_90_4 p90 m180 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_180_1 p180 m270 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_180_2 p180 m270 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_180_3 p180 m270 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_180_4 p180 m270 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
* ring closure, placed and routed like the other three
xc2_270_1 p270 m0 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_270_2 p270 m0 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_270_3 p270 m0 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875
xc2_270_4 p270 m0 sky130_fd_pr__cap_mim_m3_1 w=1.875 l=1.875

.ends helquad_ppf
