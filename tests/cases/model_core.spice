* Flat filter in the extracted core's names, for the model's netlist reader
.subckt helquad_core vdd vss buf_p buf_n ppf_ref ip in qp qn
X0 buf_p xppf_m0 vss sky130_fd_pr__res_high_po_2p85 l=11.96
X1 ppf_ref xppf_m90 vss sky130_fd_pr__res_high_po_2p85 l=11.96
X2 buf_n xppf_m180 vss sky130_fd_pr__res_high_po_2p85 l=11.96
X3 ppf_ref xppf_m270 vss sky130_fd_pr__res_high_po_2p85 l=11.96
X4 xppf_m0 p0 vss sky130_fd_pr__res_high_po_2p85 l=11.96
X5 xppf_m90 p90 vss sky130_fd_pr__res_high_po_2p85 l=11.96
X6 xppf_m180 p180 vss sky130_fd_pr__res_high_po_2p85 l=11.96
X7 xppf_m270 p270 vss sky130_fd_pr__res_high_po_2p85 l=11.96
X8 xppf_m0 ppf_ref sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X9 xppf_m0 ppf_ref sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X10 xppf_m90 buf_n sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X11 xppf_m180 ppf_ref sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X12 xppf_m270 buf_p sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X13 p0 xppf_m90 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X14 p90 xppf_m180 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X15 p180 xppf_m270 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X16 p270 xppf_m0 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X17 p0 xlim0_xfront_gate sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X18 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X19 xlim0_o2 net_a vss sky130_fd_pr__res_high_po_0p35 l=24.5
C0 p0 vss 1.5f
C1 p0 xlim0_xfront_gate 0.5f
C2 xppf_m0 xppf_m90 2e-16
C3 vss xlim0_o2 3f
C4 buf_p buf_p 1f
C5 xlim0_xfront_gate xlim90_xsecond_gate 0.11f
C6 xlim0_xfront_gate xlim0_xsecond_gate 0.2f
.ends
