* Filter outputs with a torn line
.subckt core vdd vss p0 p90 p180 p270
C0 p0 vss 10f
C1 p90 vss 12f
C2 p180 vss 14f
C3 p270 vss 16f
7e-15 p0 p90
.ends core
