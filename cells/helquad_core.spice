* Poly-phase filter and limiters
.include cells/helquad_ppf.spice
.include cells/helquad_limiter.spice

.subckt helquad_core vdd vss buf_p buf_n ppf_ref ip in qp qn
xppf buf_p buf_n ppf_ref p0 p90 p180 p270 vss helquad_ppf

* Each limiter inverts, so ip comes from the 180 degree output and qp from 270.
xlim0 vdd vss p0 in helquad_limiter
xlim90 vdd vss p90 qn helquad_limiter
xlim180 vdd vss p180 ip helquad_limiter
xlim270 vdd vss p270 qp helquad_limiter
.ends helquad_core
