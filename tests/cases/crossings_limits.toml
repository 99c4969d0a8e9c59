# Limits for the crossings tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "startup"
figure = "startup.settle_ns"
max = 100
unit = "ns"
corners = ["ss_cold"]

[[spec]]
name = "limiter_loop"
figure = "limiter_loop.phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "function_signed"
figure = "function.phase_error_signed_deg"
min = -3
max = 3
unit = "deg"

[[spec]]
name = "output_swing"
figure = "quadrature.swing_min_mv"
min = 600
unit = "mV"

[[spec]]
name = "phase_error_mismatch"
figure = "mismatch.phase_error_deg"
min = -5
max = 5
samples = 30
statistic = "3sigma"

[[spec]]
name = "startup_hot_low_supply"
figure = "startup.final_tank_peak_v"
min = 0.5
unit = "V"
corners = ["ss_cold"]
at = {temp = 125}

[[spec]]
name = "phase_noise"
figure = "function.pn_1mhz_dbc"
max = -112
unit = "dBc/Hz"
stretch = true
