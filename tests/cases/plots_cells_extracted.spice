* helquad_core from its extracted layout
.subckt helquad_core vdd vss buf_p buf_n ppf_ref ip in qp qn
X0 buf_p xppf_m0 sky130_fd_pr__res_high_po_2p85 l=11.96
X1 xppf_m0 p0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 p0 vss 1.2f
.ends
