* Small core with known wiring and gate-to-output coupling in limiters 0 and 90
.subckt helquad_core vdd vss buf_p buf_n ppf_ref ip in qp qn
X1 xppf_m0 ppf_ref sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X2 xppf_m0 ppf_ref sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X3 xppf_m90 buf_n sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X4 xppf_m180 ppf_ref sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X5 xppf_m270 buf_p sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X6 p0 xppf_m90 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X7 p90 xppf_m180 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X8 p180 xppf_m270 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X9 p270 xppf_m0 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X10 p0 xlim0_xfront_gate sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X11 p90 xlim90_xfront_gate sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X12 p180 xlim180_xfront_gate sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X13 p270 xlim270_xfront_gate sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X14 xlim0_d xlim0_xsecond_gate sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X15 xlim90_d xlim90_xsecond_gate sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X16 xlim180_d xlim180_xsecond_gate sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X17 xlim270_d xlim270_xsecond_gate sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X18 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X19 xlim0_d xlim0_xfront_gate vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X20 xlim0_o2 net_1_2 vss sky130_fd_pr__res_high_po_0p35 l=24.5
X21 xlim0_xsecond_gate net_1_2 vss sky130_fd_pr__res_high_po_0p35 l=24.5
Cw0 xppf_m0 vss 6f
Cw1 xppf_m0 vdd 1.5e-15
Cw2 xppf_m0 ppf_ref 2f
Cw3 ppf_ref xppf_m0 0.5f
Cw4 xppf_m0 p270 1f
Cw5 xppf_m0 xppf_m90 0.25f
Cw6 xppf_m90 vss 7f
Cw7 xppf_m90 buf_n 3f
Cw8 p0 xppf_m90 1.25f
Cw9 xppf_m180 vss 7f
Cw10 xppf_m180 ppf_ref 3f
Cw11 p90 xppf_m180 1.25f
Cw12 xppf_m270 vss 7f
Cw13 xppf_m270 buf_p 3f
Cw14 p180 xppf_m270 1.25f
Cw15 p0 vss 5f
Cw16 p0 vdd 1f
Cw17 p0 p0 7f
Cw18 p90 vss 6f
Cw19 p180 vss 6f
Cw20 p270 vss 6.5f
Cw21 buf_p vss 4f
Cw22 buf_n vss 4f
Cw23 buf_p buf_n 0.5f
Cw24 ppf_ref vss 8f
Cw25 p0 xlim0_xfront_gate 0.5f
Cw26 xlim0_xfront_gate vss 2.5f
Cw27 xlim0_d vss 2f
Cw28 xlim0_d xlim0_xsecond_gate 0.4f
Cw29 xlim0_xsecond_gate vss 3.5f
Cw30 xlim0_o2 vss 2f
Cw31 xlim0_xchain_o3 vss 1f
Cw32 xlim0_xchain_o4 vss 1f
Cw33 p90 xlim90_xfront_gate 0.5f
Cw34 xlim90_xfront_gate vss 2.5f
Cw35 xlim90_d vss 2f
Cw36 xlim90_d xlim90_xsecond_gate 0.4f
Cw37 xlim90_xsecond_gate vss 3.5f
Cw38 xlim90_o2 vss 2f
Cw39 xlim90_xchain_o3 vss 1f
Cw40 xlim90_xchain_o4 vss 1f
Cw41 p180 xlim180_xfront_gate 0.5f
Cw42 xlim180_xfront_gate vss 2.5f
Cw43 xlim180_d vss 2f
Cw44 xlim180_d xlim180_xsecond_gate 0.4f
Cw45 xlim180_xsecond_gate vss 3.5f
Cw46 xlim180_o2 vss 2f
Cw47 xlim180_xchain_o3 vss 1f
Cw48 xlim180_xchain_o4 vss 1f
Cw49 p270 xlim270_xfront_gate 0.5f
Cw50 xlim270_xfront_gate vss 2.5f
Cw51 xlim270_d vss 2f
Cw52 xlim270_d xlim270_xsecond_gate 0.4f
Cw53 xlim270_xsecond_gate vss 3.5f
Cw54 xlim270_o2 vss 2f
Cw55 xlim270_xchain_o3 vss 1f
Cw56 xlim270_xchain_o4 vss 1f
Cw57 net_1_2 vss 1.5f
Cw58 net_1_2 xlim0_xsecond_gate 0.1f
Cw59 ip vss 1f
Cw60 in vss 1f
Cw61 qp vss 1f
Cw62 qn vss 1f
Cw63 xlim0_xfront_gate xlim0_d 0.3f
Cw64 xlim0_xsecond_gate xlim0_o2 0.6f
Cw65 xlim90_o2 xlim90_xsecond_gate 0.2f
Cw66 xlim90_xsecond_gate xlim0_xchain_o4 0.05f
.ends helquad_core
