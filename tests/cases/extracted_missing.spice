* Filter outputs with nothing on p270
.subckt core vdd vss p0 p90 p180 p270
C0 p0 vss 10f
C1 p90 vss 12f
C2 p180 vss 14f
X0 p270 m0 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
.ends core
