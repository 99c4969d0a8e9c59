# Core: poly-phase filter and limiters

## Filter

helquad_ppf has two RC stages with the same 1.5 kOhm resistor and a 7:4 ratio of capacitors. Each resistor is three 500 Ohm segments of res_high_po (w = 2.85 um, l = 3.13 um). The model adds a head of about 115 Ohm to every segment. Each capacitor is made of 8.2 fF units of cap_mim_m3_1 (1.875 um square), with 7 units (57.4 fF) in stage 1 and 4 units (32.8 fF) in stage 2. The poles are then 1.85 and 3.23 GHz. Every unit is its own instance, and every ring closure is wired like the other three capacitors of its stage. The low pole is placed first because that order gives the larger output (0.445 of the source unloaded, against 0.357 the other way round) and the plan's input impedance of about 670 Ohm in series with 100 fF. Each output k takes its resistor from input k and its capacitor from input k + 90, so p90 lags p0.

A phasor solve of the ideal filter gives exactly 90 degrees at every frequency and RC spread. It also shows that equal loads on the four outputs leave the I/Q amplitude ratio unchanged. The imbalance is -0.33 dB at nominal RC. With 8.2 fF units the cap corners move C by -19 and +22 percent, so the RC spread reaches 0.665 to 1.47, and the phasor imbalance stays within 0.43 dB over the band. The estimated sigma of one 1.5 kOhm resistor is 0.58 percent, and the heads contribute most of it.

## Limiter

The limiter is a 140 fF MIM coupling capacitor and five inverters of nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um, the smallest length that the lvt PMOS model accepts). A unit inverter is 4 um of NMOS and 6 um of PMOS. The stages are 1.5, 1, 0.5, 1 and 1.5 units. Inverter 1 is self-biased by 50 kOhm of res_high_po (two 25 kOhm segments at w = 0.35 um) from its output to its gate. The front stage (coupling capacitor, inverter 1, feedback resistor) is helquad_limiter_front, inverters 2 to 5 are helquad_limiter_chain, and helquad_limiter ties fb to d.

The lvt devices are needed because regular-Vt inverters at ss, -40 C and 1.62 V sit in weak inversion at their trip point (about 4 uA a stage) and have less than unity gain at 2.44 GHz. Even an lvt NMOS with a regular PMOS only gives a gain of 1.4 there. The chain narrows to a half unit at inverter 3 because the gain at 2.44 GHz is set by fanout. The 1.5-unit front stage is a compromise. A larger front stage loads the filter and lowers the gate amplitude, and a smaller one cuts the gain into inverter 2.

## Core

helquad_core holds the filter and four identical helquad_limiter instances. Because a limiter inverts, ip comes from p180, in from p0, qp from p270 and qn from p90. Then ip is in phase with buf_p and Q lags I. Estimated wire loads of 5 fF are placed on each filter output and 2 fF on each inner filter node.

## Benches

Configuration benches/blocks/core.toml (name blocks_core) lists helquad_core only. Signoff inlines only the listed cells that a deck instantiates, so the limiter decks place an unpowered core to bring in the limiter and filter subcircuits.

| Bench | Deck | Figures |
|---|---|---|
| core_quad | core_quad.sp | phase_error_deg, imbalance_db, ppf_out_mv, gate_min_mv, swing_min_mv, limiter_ma |
| limiter_drive | limiter_drive.sp | gate_mv, stage4_swing_pct, stage4_swing_20_pct, out_swing_pct, delay_ps, ampm_deg_per_db, offset_ps_per_mv, limiter_ma, idle_ma, cc_over_gate |
| limiter_front_loop | limiter_loop.sp | dc_loop_gain_db, crossover_mhz, phase_margin_deg |

core_quad drives buf_p and buf_n with 175 mV a side at vdd - 0.45 V through 300 Ohm, holds ppf_ref at the same DC level and loads each output with 30 fF. It runs 10.5 ns with a 1 ps step and measures over 12 whole cycles from 5 ns. Phase error is the mean of 360 f (tQ - tI) - 90 over those cycles, and imbalance is 20 log10 of the DFT fundamentals of p0 - p180 over p90 - p270 (positive when I is larger). Use `--at freq=2.4e9,2.442e9,2.4835e9` for the band edges.

limiter_drive drives the limiter through 1.83 kOhm in parallel with 37 fF, which is the filter's output impedance at 2.442 GHz. An AC run sets the source to 40 mV at the first gate, and the transient reads back the actual gate amplitude. A second copy gets 1 dB more for the AM-to-PM figure, a third gets 20 mV for the 6 dB margin, and a fourth has a 1 mV DC source between inverters 1 and 2 for the offset sensitivity. The stage 4 swing is its peak-to-peak over vdd, so 90 percent or more means that the chain reaches the rails. Values above 100 percent are the usual overshoot from gate-drain coupling.

limiter_front_loop drives the real filter at DC with the three other limiters on its outputs. The p0 limiter has its loop broken at fb by a 1 kH inductor from d and a 1 F capacitor from the AC source. The loop gain is -v(d)/v(fb), and phase_margin_deg prints only when the gain crosses 0 dB within 100 kHz to 20 GHz.

## Results

All figures come from the schematic with signoff's corners. The core rows are from core_quad at 2.400, 2.442 and 2.4835 GHz.

| Corner | Phase error (deg) | Imbalance (dB) | Filter output (mV) | First gate, least (mV) | Swing, least (mV) | Limiter (mA) |
|---|---|---|---|---|---|---|
| tt | -0.78, -0.78, -0.78 | -0.33, -0.34, -0.34 | 49.8, 49.5, 49.3 | 41.6, 41.4, 41.2 | 1947 | 0.94, 0.95, 0.96 |
| ss_cold | +0.07, +0.31, +0.47 | +0.01, +0.05, +0.09 | 52.3, 52.2, 52.1 | 45.5, 45.2, 44.8 | 1803 | 0.53, 0.54, 0.54 |
| ss_hot | +0.37, +0.64, +0.78 | +0.19, +0.24, +0.29 | 51.9, 51.8, 51.7 | 43.7, 43.4, 43.0 | 1740 | 0.69, 0.70, 0.71 |
| ff_cold | +0.33, +0.25, +0.16 | +0.36, +0.30, +0.24 | 51.9, 51.4, 51.0 | 40.1, 40.0, 39.9 | 2119 | 1.39, 1.40, 1.41 |

| Corner | Gate (mV) | Stage 4 at 40 / 20 mV (% of vdd) | Delay (ps) | AM to PM (deg/dB) | Offset (ps/mV) | Running / idle (mA) | Cc / gate | Phase margin (deg) at crossover |
|---|---|---|---|---|---|---|---|---|
| tt | 40.2 | 108 / 106 | 293 | 2.25 | 0.41 | 0.95 / 1.14 | 5.1 | 100.6 at 252 MHz |
| ss_cold | 40.3 | 109 / 106 | 379 | 4.57 | 0.80 | 0.54 / 0.19 | 6.6 | 87.7 at 276 MHz |
| ss_hot | 40.2 | 103 / 100 | 383 | 3.01 | 1.01 | 0.71 / 0.42 | 6.0 | 94.3 at 227 MHz |
| ff_cold | 40.0 | 107 / 105 | 228 | 2.14 | 0.30 | 1.39 / 1.59 | 4.1 | 105.7 at 235 MHz |

The limiter reaches the rails by inverter 4 at 20 mV at every corner, so it has the 6 dB margin at 40 mV. The loop's phase margin is 87.7 degrees or more.

## Failures and fixes

- Regular-Vt inverters had less than unity gain at 2.44 GHz at ss_cold because they sat in weak inversion at mid-rail. Both devices are now lvt.
- At ss_cold a chain of 1, 1, 1, 1, 2 units missed the rails even at 50 mV (stage 4 at 78 percent of vdd), and one of 2, 1, 1, 1, 2 units reached only 43 percent at 20 mV. Inverter 3 was reduced to a half unit to cut the load on inverter 2, which gave full swing at 20 mV.
- A 1.5-unit front stage with a 2:1 PMOS ratio left 38.5 mV at the gate at tt and drew 1.14 mA. The PMOS ratio was cut to 1.5, which gives 41.4 mV and 0.95 mA.
- A 120 fF coupling capacitor gave 4.4 times the gate at tt, which would fall to about 3.6 at low cap. It is now 140 fF (4.1 at ff_cold).
- A Thevenin source of 885 Ohm in series with 71 fF left the limiter input floating at DC, and the operating point failed. The drive now uses the parallel form.

## Open problems

The delay mismatch is about 4 times the budget. A 1 mV offset between inverters 1 and 2 moves the output edges by 0.41 ps at tt and 0.8 to 1.0 ps at ss. It moves them as duty cycle, because the DC gain of inverter 2 is several times its gain at 2.44 GHz. A 16-draw mismatch run at tt (schematic, mismatch only, seed 7, signoff's header and start-up file) gave an edge sigma of 3.3 ps (falling) and 4.3 ps (rising) a chain, against the 1.0 ps budget. Almost all of it is duty cycle (3.7 ps), and the common delay is only 0.8 ps. In the same run, a variant that AC-couples inverter 2 through about 45 fF and self-biases it with its own 50 kOhm brought this down to 1.1 and 1.4 ps. That variant changes the limiter's architecture, so it needs a design review before it goes in.

The AM-to-PM of the limiter is 2.1 to 4.6 degrees per dB, so the filter's imbalance of up to 0.36 dB gives up to 0.78 degree of phase error. This is more than the 0.3 degree that the budget allots to this term.

The filter output is 49 to 52 mV a phase, not 80 mV, because the limiter input (140 fF in series with about 28 fF of gate) and the wire loads load the filter's 1.8 kOhm output. The least gate amplitude is 39.9 mV at ff_cold and 2.4835 GHz, just under the 40 mV target. The chain still reaches the rails at 20 mV.

When every stage sits at mid-rail the idle current (1.14 mA at tt) is higher than the running current.

## Not run

Nothing was extracted. The buffer stand-in is a pure sine, so harmonics through the filter were not checked. Filter mismatch, the sf and fs corners, other supply and temperature crossings, start-up of the self-bias and the limiter with loads other than 30 fF were not simulated. The mismatch figures above come from one 16-draw run at tt, outside signoff and outside CI. About 75 simulation runs were used in all, scratch runs included.

Run scratch decks through signoff or with its start-up file (SPICE_USERINIT_DIR pointing at the run's spice folder, which sets ngbehavior=hsa). Bare ngspice evaluates multi-finger devices differently here. A 6 um, nf = 3 lvt NMOS then drew less than half its current, and the limiter's delay moved by 62 ps.
