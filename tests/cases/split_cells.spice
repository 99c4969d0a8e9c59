* The cells of bench mismatch, cut down
* helquad_core, extracted by Magic
.subckt helquad_core vdd vss buf_p buf_n ppf_ref ip in qp qn
X1 xppf_m270 buf_p sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
X11 xppf_m0 p0 vss sky130_fd_pr__res_high_po_2p85 l=11.96
X3 xlim0_o2 xlim0_xsecond_gate vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X43 vdd xlim0_xfront_gate xlim0_d vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2175 pd=1.79 as=0.2175 ps=1.79
+ w=1.5 l=0.35
X46 xlim0_xchain_o3 xlim0_o2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X53 vss xlim0_xchain_o3 xlim0_xchain_o4 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X78 vss xlim0_xchain_o4 in vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X170 xlim0_d xlim0_xsecond_gate sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X90 xlim0_xfront_gate net_n31_n138_68 vss sky130_fd_pr__res_high_po_0p35 l=24.5
Cw12 in vdd 1.82316e-15
.ends

.subckt helquad_buffer vdd vss tank_p tank_n tail vg out_p out_n
xccp tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xm1 out_n gate_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
cwop out_p vss 5f
.ends helquad_buffer

.subckt helquad_vco vdd vss tail tank_p tank_n vtune
xn1 tank_p tank_n tail tail sky130_fd_pr__nfet_01v8_lvt w=375 l=0.35 nf=25
.ends helquad_vco

.subckt helquad_bias vdd vss iref vco_tail buf_tail buf_vg ppf_ref
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
.ends helquad_bias
