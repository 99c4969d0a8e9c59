* Filter outputs with a capacitor value cut short
.subckt core vdd vss p0 p90 p180 p270
C0 p0 vss 10f
C1 p90 vss 12f
C2 p180 vss 1.4e-1x4
C3 p270 vss 16f
.ends core
