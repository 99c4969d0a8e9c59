* Four filter outputs with known wiring capacitance
.subckt core vdd vss p0 p90 p180 p270
X0 p0 m90 sky130_fd_pr__cap_mim_m3_1 l=1.875 w=1.875
C0 p0 vss 10f
C1 p90 vss 1.2e-14
C2 p180 vss 14f
C3 p270 vss 1.6e-14
C4 p0 p90 2.5e-15
C5 p180 p270 0.5fF
C6 p0 p0 7f
Cw7 p270
+ m0 3e-15
.ends core
