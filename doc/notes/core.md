# Core: poly-phase filter and limiters

## Filter

helquad_ppf has two RC stages with the same 1.5 kOhm resistor and a 7:4 ratio of capacitors. Each resistor is one segment of res_high_po (w = 2.85 um, l = 11.96 um, 1473 ohm at tt and 27 C), because a joint between segments carries capacitance to ground, and 10 fF on each stage 2 joint moves the phase error at ss_hot by 2.2 degrees. Each capacitor is made of 7.7 fF units of cap_mim_m3_1 (1.81 um square), with 7 units in stage 1 and 4 units in stage 2. The drawing puts 3.7 fF of wiring beside each stage 1 leg and 2.1 fF beside each stage 2 leg, so the legs come to 57.8 and 33.0 fF drawn and the poles to 1.85 and 3.23 GHz. The unit was 1.875 um before it was re-centred for that parallel wiring. The schematic alone therefore sits 6.6 percent low in filter capacitance. Every unit is its own instance, and every ring closure is wired like the other three capacitors of its stage. The low pole is placed first because that order gives the larger output (0.445 of the source unloaded, against 0.357 the other way round) and the plan's input impedance of about 670 Ohm in series with 100 fF. Each output k takes its resistor from input k and its capacitor from input k + 90, so p90 lags p0.

A phasor solve of the ideal filter gives exactly 90 degrees at every frequency and RC spread. It also shows that equal loads on the four outputs leave the I/Q amplitude ratio unchanged. The imbalance is -0.33 dB at nominal RC. With 8.2 fF units the cap corners move C by -19 and +22 percent, so the RC spread reaches 0.665 to 1.47, and the phasor imbalance stays within 0.43 dB over the band. The heads gave most of the estimated mismatch of the earlier three-segment leg, and the one-segment leg has a third as many heads.

## Limiter

The limiter is five inverters of nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um, the smallest length that the lvt PMOS model accepts). A unit inverter is 4 um of NMOS and 6 um of PMOS, and the stages are 1.5, 1.5, 1.5, 1 and 1.5 units. Inverters 1 and 2 are each AC-coupled through their own MIM (9.0 um square and 6.6 by 12.6 um, about 168 and 173 fF, the second drawn narrow to fit between the limiter's rails), with its met3 bottom plate on the driving side, and self-biased by 50 kohm of res_high_po (two 25 kohm segments at w = 0.35 um) from output to gate. The front stage is helquad_limiter_front, the second coupling and inverter 2 are helquad_limiter_second, inverters 3 to 5 are helquad_limiter_chain, and helquad_limiter ties each fb pin to its inverter's output.

The lvt devices are needed because regular-Vt inverters at ss, -40 C and 1.62 V sit in weak inversion at their trip point (about 4 uA a stage) and have less than unity gain at 2.44 GHz. Inverter 2 is AC-coupled so that its own offset cannot move the duty cycle, Inverter 3, the first DC-coupled receiver, is 1.5 units like inverter 2. A smaller inverter 3 would load o2 less, but at the slow corners inverter 3 does not clip at f0, so its gain also sets the slope at o3 (design notes, Redrawn core and the o2 interface).

## Core

helquad_core holds the filter and four identical helquad_limiter instances. Because a limiter inverts, ip comes from p180, in from p0, qp from p270 and qn from p90. Then ip is in phase with buf_p and Q lags I. The core is drawn (layout/core.py), so the schematic carries no estimated wire loads, and the whole-chain benches simulate its extracted netlist.

## Benches

Configuration benches/blocks/core.toml (name blocks_core) lists helquad_core only, on its schematic. benches/blocks/core_drawn.toml runs core_edges on the extracted core. Signoff inlines only the listed cells that a deck instantiates, so the limiter decks place an unpowered core to bring in the limiter and filter subcircuits. benches/blocks/limiter_mismatch.toml holds the trip-point bench with its mismatch samples.

| Bench | Deck | Main figures |
|---|---|---|
| core_quad | core_quad.sp | phase_error_deg, ppf_phase_error_deg, imbalance_db, ppf_out_mv, gate_min_mv, swing_min_mv, limiter_ma |
| limiter_drive | limiter_drive.sp | transfer_f0_db/_deg, transfer_3f0_db/_deg, transfer_5f0_db/_deg, coupling1_ratio, coupling2_ratio, ampm_deg_per_db, ampm_duty_deg_per_db, stage4_swing_pct, stage4_swing_20_pct, delay_ps, offset_ps_per_mv, limiter_ma, idle_ma |
| limiter_loop | limiter_loop.sp | phase_margin_1_deg, phase_margin_2_deg, phase_margin_deg |
| core_edges | core_edges.sp | chain rise, fall, common and duty delays, imbalance_db, p0_mv, ampm_core_deg_per_db |
| limiter_mismatch | limiter_mismatch.sp | drawn_receiver_sigma_mv and the interface sigmas |

core_quad drives buf_p and buf_n with 175 mV a side at vdd - 0.45 V through 300 ohm, holds ppf_ref at the same DC level and loads each output with 30 fF. It runs 20.5 ns with a 1 ps step and measures over 12 whole cycles from 15 ns, after the second self-bias loop has set the duty cycle. Phase error is the mean of 360 f (tQ - tI) - 90 over those cycles, ppf_phase_error_deg is the same quantity for the DFT fundamentals of the filter outputs, and imbalance is 20 log10 of the fundamentals of p0 - p180 over p90 - p270 (positive when I is larger). Use `--at freq=2.4e9,2.442e9,2.4835e9` for the band edges.

limiter_drive drives the limiter through 1.83 kohm in parallel with 37 fF, which is the filter's output impedance at 2.442 GHz. An AC run gives the small-signal transfer from the limiter input to inverter 2's gate at f0, 3 f0 and 5 f0 and sets the source for 40 mV at the first gate. Further copies get 1 dB more (AM-to-PM), 20 mV (the 6 dB margin) and a 1 mV DC source between inverters 2 and 3 (offset sensitivity). AM-to-PM is the mean of the rising and falling edge shifts for 1 dB more input, each edge taken against its own input crossing, and is positive when the larger input switches earlier. The duty part is half the difference of the two shifts, and it cancels in a differential crossing. The coupling ratio is each MIM over the gate that it drives, Miller included. For the ratios the undriven copy carries the drawn gate wiring, the worst of the four limiters in doc/core_wiring.md (section Limiter gates), and 0.5 fF on gate 2 for the power-down mode's park device.

limiter_loop feeds each limiter from the real filter with three whole limiters on the other outputs, and opens one self-bias loop at a time with a 1 kH inductor from the inverter's output to fb and a 1 F capacitor from the AC source. phase_margin_deg is the worse of the two loops and prints only when both cross 0 dB.

core_edges reads each chain's rising and falling delay against its own filter output, and adds 12 fF to p0 and p180 in a second run to read the core's own AM-to-PM. limiter_mismatch servoes each receiver's input to its own output, so that the input sits at its trip point, and prints the sigma over 30 pairs a run.

## Results

All figures come from the schematic with signoff's corners, with the 8.0 um second coupling MIM except where a figure names 8.2 um, inverter 3 at one unit and no drawn gate wiring, so they predate the redrawn core. The coupling ratios of the present limiter with its drawn gate wiring are 4.18 and 4.50 at ff_cold, 5.19 and 5.41 at tt, 6.70 and 6.80 at ss_cold and 6.27 and 6.37 at ss_hot (limiter_drive, one run a corner).

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| AM-to-PM, mean of edges (deg/dB) | 1.92 | 2.69 | 2.56 | 1.37 |
| AM-to-PM, duty part (deg/dB) | 0.33 | 1.46 | 0.76 | 0.24 |
| Core's AM-to-PM, 1 dB step at 2.442 GHz (deg/dB) | 1.86 | 2.83 | 2.55 | 1.36 |
| Transfer to inverter 2's gate at f0 (dB / deg) | 11.24 / 136.3 | 9.71 / 120.0 | 9.34 / 120.2 | 11.32 / 152.0 |
| Transfer at 3 f0 (dB / deg) | 3.83 / 101.8 | 0.84 / 90.7 | 0.73 / 91.0 | 5.84 / 114.5 |
| Transfer at 5 f0 (dB / deg) | -0.17 / 89.7 | -3.18 / 79.3 | -3.26 / 79.3 | 2.18 / 100.4 |
| Coupling ratio 1 | 5.56 | 7.24 | 6.69 | 4.53 |
| Coupling ratio 2, 8.2 um MIM | | 6.75 | | 4.16 |
| Stage 4 swing at 40 / 20 mV (% of vdd) | 109 / 107 | 111 / 106 | 106 / 101 | 107 / 105 |
| Delay at 40 mV, modulo one period (ps) | 293 | 367 | 379 | 227 |
| Edge shift for 1 mV at inverter 3, duty / common (ps/mV) | -0.083 / 0.005 | -0.161 / 0.022 | -0.195 / 0.025 | -0.064 / 0.004 |
| Limiter current, running / idle (mA) | 1.10 / 1.35 | 0.59 / 0.31 | 0.80 / 0.66 | 1.66 / 2.46 |
| Trip-point sigma of inverter 3 alone (mV) | 4.40 | 4.77 | 4.52 | 4.08 |
| Phase margin, loop 1 / loop 2 (deg), block bench | 94.8 / 88.8 | 82.3 / 93.1 | 87.9 / 92.2 | 101.3 / 90.3 |

The limiter alone and the core agree on AM-to-PM within 4 % at tt, ss_hot and ff_cold. At ss_cold the core reads 5 % higher because its first gates sit at 48.6 mV rather than 40 mV, and limiter_drive at 43.4 mV gives 2.81 deg/dB there. With a 30-sample run of core_edges at tt (signoff, schematic) each chain edge moves with a sigma of 0.59 to 0.90 ps.

## Not run

The sf and fs corners were not simulated. The limiter with loads other than 30 fF was not simulated. The block results above are schematic figures, and the drawn core is judged by signoff/helquad_core.toml and by the whole-chain benches.

Run scratch decks through signoff or with its start-up file (SPICE_USERINIT_DIR pointing at the run's spice folder, which sets ngbehavior=hsa). Bare ngspice evaluates multi-finger devices differently here. A 6 um, nf = 3 lvt NMOS then drew less than half its current, and the limiter's delay moved by 62 ps.
