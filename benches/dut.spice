* helquad device under test and its loads

.include cells/helquad.spice

xdut vdd 0 iref vtune trim3 trim2 trim1 trim0 ip in qp qn helquad

* 30 fF on each output
cload_ip ip 0 30f
cload_in in 0 30f
cload_qp qp 0 30f
cload_qn qn 0 30f
