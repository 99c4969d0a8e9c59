* helquad_core cut short
.subckt helquad_core vdd vss buf_p buf_n ppf_ref ip in qp qn
xppf buf_p buf_n ppf_ref p0 p90 p180 p270 helquad_ppf
