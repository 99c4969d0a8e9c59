* helquad_core from its schematic
.subckt helquad_core vdd vss buf_p buf_n ppf_ref ip in qp qn
xppf buf_p buf_n ppf_ref p0 p90 p180 p270 helquad_ppf
xlim0 vdd vss p0 ip helquad_limiter
xlim90 vdd vss p90 qp helquad_limiter
xlim180 vdd vss p180 in helquad_limiter
xlim270 vdd vss p270 qn helquad_limiter
.ends
