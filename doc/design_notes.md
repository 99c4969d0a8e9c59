# Design notes

These notes keep each design failure met so far with its cause and its fix, and what the whole IP showed at the typical corner. The block notes in doc/notes/ hold the block benches' tables. Each figure names the netlist it comes from: helquad_core is simulated from its extracted layout in the whole-chain benches, and every other block from its schematic with estimated wire loads.

## Whole IP at tt

The function bench ran the whole IP at tt, 1.8 V and 27 C, at code 8 and vtune = 0.9 V, with the extracted core, in the CI run of commit 6d40d7e (.ci/run in a fresh clone, 2026-12-25). It reads the last 10 cycles of a 34 ns run.

| Node | Seen | Plan |
|---|---|---|
| Tank | 0.785 V peak differential, 3rd harmonic 3.0 % | 0.8 V, 1.25 % |
| Buffer output | 0.432 V peak differential, 3rd harmonic 2.7 % | 0.35 V, 0.5 % added |
| Filter output | 64.5 mV peak a phase | 80 mV |
| Frequency, code 8 and vtune = vdd/2 | 2.478 GHz | 2.442 GHz |
| Phase error | -0.48 degree | 1.5 degree budget |
| VCO tail cascode, least Vds | 0.71 V | Vdsat + 50 mV |
| VCO tail mirror, least Vds | 0.172 V | Vdsat + 50 mV |
| Supply current while running | 10.4 mA | 9.7 mA |

The buffer adds almost no 3rd harmonic of its own (0.31 % in its block bench). The 2.7 % at its output is the tank's, because the buffer passes the 3rd harmonic nearly as well as the carrier.

## Phase error by term

The plan holds the phase error to 1.5 degrees at every corner, with at most 0.8 degree from the filter's imbalance times the limiter's AM-to-PM. The split below comes from the CI run of 2026-12-24 (.ci/run on 8 cores), with the core extracted: the whole IP at code 8 and mid tune (function bench of signoff/helquad.toml) and the core alone driven by a pure sine through 300 ohm a side at 2.442 GHz (core_alone bench of signoff/helquad_core.toml). The AM-to-PM comes from the limiter's block bench on the schematic (limiter_drive, and 2.83 deg/dB from core_edges at ss_cold). The filter term is the phase of the filter outputs' fundamentals in the core-alone run. The AM-to-PM term is the core-alone imbalance times the AM-to-PM. The limiter and skew term is what the core-alone error leaves after those two, and the harmonics term is the whole IP's error less the core-alone error.

| Corner | Whole IP (deg) | Filter (deg) | AM-to-PM (deg) | Limiter and skew (deg) | Harmonics (deg) | Core-alone imbalance (dB) |
|---|---|---|---|---|---|---|
| tt | -0.30 | -0.06 | -0.48 | +0.01 | +0.23 | -0.25 |
| ss_cold | +1.02 | -0.12 | +0.76 | +0.45 | -0.07 | +0.27 |
| ss_hot | +1.12 | -0.14 | +1.37 | +0.09 | -0.20 | +0.54 |
| ff_cold | -0.32 | -0.03 | +0.20 | +0.24 | -0.73 | +0.15 |

The total stays within 1.5 degrees at every corner, and the quadrature bench's worst in band is 1.40 degrees (ss_hot). The AM-to-PM term exceeds its 0.8 degree share at ss_hot, where the drawn filter's wiring raises the imbalance from 0.29 dB (schematic) to 0.54 dB, and the limiter converts 2.56 degrees a dB. The tank's 3rd harmonic pulls the other way there, so a change that lowers it would move the whole IP's error at ss_hot toward the core-alone 1.32 degrees, which still meets the specification's 3 degrees.

## Mismatch at the slow corners

The specification judges mismatch at tt, where the row is met, but the same 30 fixed-seed samples gave a sigma three to five times larger at the slow corners (1.84 degrees at ss_cold and 2.19 degrees at ss_hot, mean + 3 sigma 6.17 and 7.27 degrees). The project holds itself to a mean -/+ 3 sigma within 5 degrees at both slow corners as well, recorded by `make mismatch-slow` (doc/mismatch_slow.md).

**Split by block.** `make mismatch-split` (scripts/mismatch_split.py, doc/mismatch_split.md) reruns each sample of the mismatch bench with the mismatch of one group of devices alone, the other devices' draws silenced through the kit models' mult parameter so that each group keeps exactly the draws it has in the whole run. It ran on commit 93b5113, the design before the fix, with 14 samples a corner. At every corner the limiter chains alone give the whole spread, and the filter, the buffer and the oscillator with its bias give under 0.25 degree each:

| Mismatch on | tt sigma (deg) | ss_cold sigma (deg) | ss_hot sigma (deg) |
|---|---|---|---|
| Every device | 0.81 | 2.32 | 2.40 |
| Limiter chains | 0.83 | 2.39 | 2.45 |
| Filter | 0.07 | 0.08 | 0.06 |
| Buffer | 0.02 | 0.22 | 0.06 |
| VCO, capacitor bank and bias | 0.01 | 0.05 | 0.02 |

Split by limiter stage at ss_hot, inverter 2 alone gives 1.94 degrees and inverter 3 alone 1.76 degrees, against 0.23 for inverter 1, 0.73 for inverters 4 and 5 and 0.04 for the MIMs and resistors. Inverters 2 and 3 meet at o2, the first DC-coupled interface, where the trip point of the self-biased inverter 2 sets the DC level and inverter 3 switches at its own trip point. Their difference (inverter 3 alone has 4.4 to 4.8 mV of trip-point sigma, and inverter 2 adds its own) is turned into time by the slope at o2. At the slow corners the self-biased stages run on about half their tt current (0.59 mA a limiter running at ss_cold against 1.10 mA at tt), the gain to inverter 2's gate falls by 1.5 to 1.9 dB, and the drawn filter gives only 44 mV a phase at ss_hot. The edge at o2 is then slow, so the same offset costs two to three times more phase than at tt.

**Fixes.** Three attempts are recorded in doc/attempts/mismatch_slow.md. More drive from the buffer (input coupling MIM 7.6 to 8.4 um, loads 300 to 360 ohm, no added current) raised the filter output at ss_hot from 44 to 54 mV and cut the sigma there by about a quarter (14 samples paired by seed with the design before). That change is kept. The third attempt AC-coupled inverter 3 through its own 7 um MIM and 50 kohm, so that the offsets of inverters 2 and 3 would be absorbed and the first DC-coupled interface would move to o3. It was drawn (DRC and LVS clean) and recorded twice with 30 samples, and withdrawn:

| Limiter | ss_cold mean / sigma / mean + 3 sigma (deg) | ss_hot mean / sigma / mean + 3 sigma (deg) |
|---|---|---|
| Before the attempts | 0.65 / 1.84 / 6.17 | 0.71 / 2.19 / 7.27 |
| Inverter 3 AC-coupled, second MIM 8.2 um | 2.04 / 1.55 / 6.68 | 1.44 / 1.15 / 4.90 |
| Inverter 3 AC-coupled, second MIM 8.6 um | 1.93 / 1.83 / 7.42 | 1.38 / 1.45 / 5.74 (21 of 30 samples) |

The second MIM had to grow because inverter 2, driving the third MIM in series with gate 3, gained more Miller capacitance, and its coupling ratio fell to 3.84 at ff_cold (finding S2 of the design review). The two records of the AC-coupled limiter differ more than a 10 percent larger MIM would explain. The redrawn core's extracted devices may come in another order and so take other draws, and a 30-sample sigma is itself uncertain by about 13 percent. This was not checked further. Either way the mean at ss_cold rose from 0.65 to about 2 degrees. The nominal phase error there (function bench) went from 1.02 to 1.66 degrees and the drawn core alone from 1.09 to 1.37 degrees, while on the schematic the new limiter read 1.05 against 1.15 degrees. The core's edge bench at ss_cold (core_edges, one run each, 300 ohm drive) shows why the drawing matters so much there. Each drawn chain's delay is 365 to 367 ps with the committed limiter and 378 to 380 ps with inverter 3 AC-coupled, against 296 ps on the schematic and a period of 409 ps. The first gate swings 38 mV drawn against 48 mV on the schematic, and the imbalance at the limiter inputs is 0.27 against 0.05 dB. A chain whose delay nears one period turns imbalance into phase steeply, and the third stage added 13 ps to it. The same runs show the duty part of the drawn edges at +27 to +29 ps with the committed limiter and -2.4 to -3.2 ps with the AC-coupled inverter 3 (+0.6 ps on the schematic), so the drawn o2 interface also carries a large systematic offset. The design review also found that the extra stage would complicate the power-down mode (S3 and S4).

**Result.** The design keeps the buffer change alone, with the bias of the tail margin note. The 30-sample record on the extracted core (doc/mismatch_slow.md) gives:

| Corner | Mean (deg) | Sigma (deg) | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| ss_cold | 0.50 | 2.26 | -6.28 | 7.27 |
| ss_hot | 0.83 | 2.48 | -6.62 | 8.27 |

The goal is missed at both slow corners. These figures are higher than the 6.17 and 7.27 degrees before the attempts, although the buffer change cut the sigma at ss_hot by a quarter sample for sample. The bias change removed three devices and added one, so every later device takes another draw for the same seed, and the record is a new set of samples. The CI run of commit 4b69fca reads a sigma of 0.94 degree at tt (mean -0.39) against 0.68 before, from the same new draws, and the specification's row is still met there (-3.22 to 2.44 degrees). The spread between records shows how loose a 30-sample sigma is here: the first 14 samples of the record before the attempts gave 2.32 degrees at ss_cold against 1.84 for all 30. The withdrawal of attempt 3 compared unpaired records of this kind, and against this record the AC-coupled inverter 3 looks better at ss_hot (4.90 and 5.74 against 8.27 degrees) and no worse at ss_cold (6.68 and 7.42 against 7.27). It should be judged again with samples paired by device. The case stays open in signoff/pending. The next steps are that paired comparison and bringing the drawn chain's delay at ss_cold back toward the schematic's, which would lower both the mean and the sigma there.

## Redrawn core and the o2 interface

A draw of 30 samples on the design above, run once on the extracted core and once on its schematic, put the drawn core 1.8 times worse in sigma at ss_hot. The core was therefore redrawn for less wiring, the filter re-centred on its extraction, and the o2 interface sized again. doc/core_wiring.md (`make core-wiring`) lists every core net's extracted wiring beside its budget, and was made for the drawing before the change (commit 3b29e5f) and for this one.

**Floorplan.** The limiter is narrowed to one column of 15.0 um pitch (it was 23.4 um): the input MIM on top with its plate on the filter output, inverter 1, the second MIM between the rails with its plate on d, then inverters 2 to 5, with the gate-side bias resistors on the left and the output-side ones on the right. The four limiters stay identical instances in one orientation, and each filter output now runs 12.4 um across to its limiter instead of about 27.6 um. The filter keeps its 5.0 um slices in the order 0, 90, 270, 180. A 2x2 ring of slices was not drawn, because with tall stacked slices the link that goes down to the next slice runs the length of the resistors, so its links are not equal either. The drawing reads every limiter size, and the filter's nets, unit counts and unit size, from the schematics.

| Extracted wiring to ground (fF) | Budget | Before the redraw | Redrawn |
|---|---|---|---|
| Filter middle node | 9 | 10.8 to 11.2 | 10.1 to 10.5 |
| Filter output with its route | 6 | 8.4 to 8.9 | 9.4 to 9.9, of which 2.6 is the input MIM's plate |
| g1 | 3 | 4.9 to 5.0 | 3.1 to 3.2 |
| d | 3 | 3.9 | 7.3, of which 2.7 is the second MIM's plate |
| g2 | 3 | 5.1 to 5.2 | 3.0 to 3.1 |
| o2 | 3 | 5.2 | 5.7 |
| o3 | 3 | 3.5 | 4.2 |
| o4 | 3 | 4.2 | 4.2 |

buf_p and buf_n now agree within 0.04 fF (0.48 before), the four outputs within 0.03 fF, and the parallel wiring within 0.12 fF on the stage-1 legs and 0.03 fF on the stage-2 legs. Most budgets are missed. The gate nodes came down, but a MIM's met3 plate on its driving side puts 2.6 to 2.7 fF on that node, which alone nearly fills a 3 fF budget. o2, o3 and o4 carry mostly the inverter rows' own drain straps and the next gate's poly, and inverter 3 grew to 1.5 units (below), so they would need another transistor construction rather than another placement. The middle node runs about two resistor lengths between the stage-1 and stage-2 columns of a stacked slice, so 9 fF needs another slice arrangement, for example the resistors side by side with alternate slices flipped. An earlier version of the redraw had each gate's bias resistor beside its own output's, which read 2.9 and 3.0 fF on g1 and g2 but 1.1 and 1.2 fF from each gate to its own drain, where the inverter's gain multiplies it. The resistors were split to the two sides, which halves that coupling (0.60 to 0.63 fF) and lowers each gate's total wiring.

**Coupling ratios.** The limiter's block bench now loads the undriven copy with the worst drawn gate wiring from the record (to ground, to the inverter's own output and beside the MIM) and 0.5 fF on gate 2 for the power-down park device. With that load the committed MIMs gave 3.83 and 3.39 at ff_cold, so both grew: the input MIM to 9.0 um square (168 fF) and the second to 6.6 by 12.6 um (173 fF, narrow to fit between the limiter's rails). limiter_drive (schematic limiter with the drawn gate wiring, `signoff sim benches/blocks/core.toml limiter_drive`) now reads 4.18 and 4.50 at ff_cold, 5.19 and 5.41 at tt, 6.70 and 6.80 at ss_cold and 6.27 and 6.37 at ss_hot.

**Re-centring.** Wiring in parallel with the filter's MIMs was 3.74 to 3.86 fF a stage-1 leg and 2.14 to 2.17 fF a stage-2 leg, 6.6 percent of either. The unit MIM went from 1.875 to 1.81 um, so that the MIMs and that wiring together give the designed 57.8 and 33.0 fF again (54.1 + 3.7 and 30.9 + 2.1 fF extracted). The shunt wiring to ground was left out of the re-centring, because equal shunt on the four nodes of a stage only scales the amplitude, and re-centring for it would lift the imbalance at ff_cold. The schematic alone now carries 6.6 percent less filter capacitance than the drawing, so the filter's schematic runs are centred a little high.

**o2 interface.** Inverter 3 went from one unit to 1.5 units, the size of inverter 2. The trip-point sigma of one inverter falls from 4.79 to 4.14 mV at ss_cold and from 4.54 to 3.92 mV at ss_hot, while inverter 2 (1.5 units) stays at 4.14 mV (600 self-biased inverters a size, schematic). The plan's rule, inverter 3's gate capacitance at C_rest / (1 + 2 r), asked for inverter 3 smaller than one unit here (r = 0.75, C_rest = 9 fF), and one unit smaller did not help: paired with the committed limiter on the schematic (30 samples, 3 fF of scratch wiring on each inner node), 0.5 units read 1.02 times the sigma at ss_cold and 1.36 times at ss_hot. The rule takes o2 as the only slow node, but at the slow corners inverter 3 does not clip at f0 (its gain into o3 is 1.5 to 4.0 for 0.5 to 2 units), so a larger inverter 3 also sharpens o3. Sized as inverter 2 the paired sigma ratio was 0.957 at ss_cold and 0.980 at ss_hot, and the mean at ss_cold fell from 0.51 to 0.06 degree, for 0.22 mA more at tt. Inverter 2 at 2 units with a 10.2 um MIM read 0.91 and 0.94 but costs 0.34 mA, over the 0.3 mA allowed. With inverters 2 and 3 free of mismatch the schematic still read a sigma of 1.26 degrees at ss_cold, so the o2 interface alone can't bring the sigma there to the 1.0 degree that the goal needs; inverters 4 and 5 carry about 0.94 degree of it.

The AC-coupled inverter 3 was judged again on paired draws, its added MIM and resistors in a subcircuit after the last limiter so that every other device keeps its draw (schematic, 30 samples). With a 7 um MIM it read 0.96 times the committed sigma at ss_cold and 0.87 times at ss_hot, and with an 8.6 um MIM, inverter 3 at 1.5 units and the second MIM at 8.6 um 0.93 and 0.81 times. Its mean at ss_cold rose to 0.57 to 0.81 degree, so mean + 3 sigma there read 5.19 to 5.58 degrees against 4.82 for the DC-coupled inverter 3 at 1.5 units. It also adds a node for the power-down mode to park (findings S3 and S4 of the design review). The DC-coupled inverter 3 at 1.5 units is kept.

**Nominal targets.** Whole IP at code 8 and mid tune on the extracted core (function bench) and the core's edge bench on the extracted core (`signoff sim benches/blocks/core_drawn.toml core_edges`), each one run:

| Figure | Target | Before (commit 3b29e5f) | Redrawn and re-centred, committed limiter | Final |
|---|---|---|---|---|
| Filter output a phase at ss_hot (mV) | at least 60 | 55.15 | 54.51 | 54.48 |
| Imbalance at the limiter inputs at ss_hot (dB) | at most 0.25 | 0.461 | 0.274 | 0.276 |
| Phase error at ss_hot (deg) | | 1.039 | 0.382 | 0.223 |
| Chain delay at ss_cold, core_edges (ps) | at most 310 | 365.2 to 366.5 | 366.3 to 367.1 | 368.1 to 368.7 |
| Imbalance at the limiter inputs at ss_cold, core_edges (dB) | | 0.274 | 0.115 | 0.119 |

The re-centring brought the imbalance at ss_hot from 0.46 to 0.28 dB and the phase error there from 1.04 to 0.22 degree, but all three targets are missed. The filter output did not rise, because the input MIM's plate moved onto it and the output route shrank by less than the plate added. The chain's delay at ss_cold did not fall, because d gained the second MIM's plate and inverter 3 grew, while only the gates lost wiring. The next levers are a slice arrangement that shortens the middle nodes and outputs, and inverter rows drawn for less drain wiring.

**Whole IP.** In the CI run of commit f95c2fa (.ci/run in a fresh clone) the worst phase error at 2.400, 2.442 and 2.4835 GHz fell from 1.32 to 0.48 degree and the worst imbalance from 0.60 dB (ss_hot) to 0.42 dB (now at ff_cold, where it was 0.20 dB). The re-centring for the parallel wiring moves the stagger toward the low-capacitance corner, so ff_cold gains imbalance while ss_hot loses it, as the review expected in a smaller measure than a re-centring for the shunt would give. The supply current at tt rose from 10.19 to 10.44 mA, within the 0.3 mA that the o2 interface was allowed.

**Mismatch.** The 30-sample record on the extracted core (`make mismatch-slow`, 2026-12-24 22:06 UTC, doc/mismatch_slow.md) reads a mean -/+ 3 sigma of -6.53 to 4.84 degrees at ss_cold (mean -0.84, sigma 1.90) and -5.61 to 4.80 degrees at ss_hot (mean -0.40, sigma 1.74), against sigmas of 2.26 and 2.48 before. The goal is still missed at both corners, and the case stays open in signoff/pending (attempt 4 in doc/attempts/mismatch_slow.md).

**Settling at ss_cold.** One 60 ns run at ss_cold of the whole IP at code 8 and mid tune (scratch deck from the function bench, phase error of each cycle fitted from 12, 15 and 20 ns) gave time constants of 6.3 to 6.5 ns on the drawing before the change, 6.4 to 6.6 ns on the redrawn core with the committed limiter and 6.1 to 6.3 ns on the final design, so the redraw leaves the 7 ns settling as it was (finding R17 of the design review). The settled phase error fell from 0.94 to 0.06 degree, but the step at 15 ns grew from -0.92 to -1.97 degrees, so over the function bench's window (26 to 34 ns) the error still sits about 0.1 to 0.3 degree below its settled value, against 0.05 to 0.15 degree before. The function bench's figures at ss_cold therefore read a little low against the settled error.

## Error model against the transistors

The model (helquad/model.py) solves the loaded filter at f0 to 5 f0 from the netlist that the run simulates, with the buffer as a Norton source, and takes each limiter's decision from its input waveform, its delay against amplitude and the weights of the harmonics at its decision. The model bench (benches/model.py) measures every parameter at the corner and then runs the whole IP at codes 0, 8 and 15 at mid tune. The figures below are from `signoff sim signoff/helquad.toml model` at each corner, run on 2026-12-24 with the core extracted; they are model figures beside transistor figures.

| Corner | Code 0 model / whole IP (deg) | Code 8 model / whole IP (deg) | Code 15 model / whole IP (deg) | Largest difference (deg) |
|---|---|---|---|---|
| tt | +0.052 / +0.019 | -0.253 / -0.298 | -0.387 / -0.436 | 0.049 |
| ss_cold | +1.700 / +2.131 | +1.086 / +1.018 | +0.519 / +0.404 | 0.431 |
| ss_hot | +1.798 / +1.788 | +1.166 / +1.119 | +0.667 / +0.604 | 0.063 |
| ff_cold | -0.522 / -0.579 | -0.283 / -0.322 | +0.040 / +0.023 | 0.057 |

The imbalance at the limiter inputs agrees within 0.01 dB and the quadrature of their fundamentals within 0.015 degree at every corner and code. The largest difference is at ss_cold and code 0 (2.83 GHz), where the limiter's delay is close to one period, its AM-to-PM reaches 3.9 degrees a dB and the imbalance is 0.79 dB, so the AM-to-PM term alone is 1.6 degrees. Four steps were needed to get there, each kept as a finding of the design review (M1 to M4).

**Harmonics at the decision.** The first model applied the limiter's small-signal transfer to each harmonic and read -1.57 degrees at tt and code 8, against the whole IP's -0.30. The predicted waveforms at the limiter inputs matched the whole IP's within a few percent and a few degrees in every harmonic, so the fault was in the decision. A limiter driven near 55 mV is not the linear front end that the small-signal transfer describes. The model now measures the weight of the 2nd, 3rd and 5th harmonics at each edge from the shift that a small harmonic at two phases gives at the operating amplitude.

**Differential crossing.** The mean of the rising and falling edge times put the crossing of ip - in 0.12 to 0.15 degree away from where a transient of the same limiters puts it, because the rising output (PMOS) is slower than the falling one. Two straight edges cross at their slope-weighted time, which the model now uses with each edge's own delay curve.

**Drawn limiter.** With the schematic limiter the model was 0.87 degree off at ff_cold. The drawn limiter is about 30 ps slower there and weighs the harmonics less. The model's limiter is now the 0 degree limiter cut from the extracted core (every device and wiring capacitor reached from its input), simulated one case a run. Twenty-seven cases in one transient took more than 7 minutes, because every limiter's edges held the time step down. One case a run in one ngspice session takes about 5 s a case.

**Wiring between limiters.** An AC run of the extracted core at ff_cold put the quadrature of the limiter inputs at -0.044 degree, where the model of the filter alone gave -0.216 degree. The filter part of the model matched the extracted filter without its limiters to 0.001 degree, so the difference came from the limiters. Each limiter's first gate has 0.11 fF of wiring to a neighbour's second gate, which carries about 3.6 times the signal. The model now reads these capacitors from the netlist and reproduces the AC run (-0.0436 degree). A vss shield between neighbouring limiters would remove the coupling, but it pulls against the filter's own error and was left in place.

**Planted fault in the filter.** The second planted circuit fault wires the second stage's ring closure to m90 instead of m0 in the filter's schematic (tests/faults/ppf_closure_on_wrong_middle.patch). The layout script takes each leg's nets and unit count from that schematic, so the drawn core follows the slip and LVS still passes, and the function row catches it at tt (18.49 degrees). The model follows it as well. With the fault applied, the model bench at tt read:

| Code | Model (deg) | Whole IP (deg) | Imbalance, model / whole IP (dB) |
|---|---|---|---|
| 0 | +18.735 | +19.558 | +1.986 / +1.990 |
| 8 | +17.717 | +18.493 | +2.057 / +2.063 |
| 15 | +17.010 | +17.705 | +2.157 / +2.164 |

The model moves from -0.25 to +17.7 degrees at code 8, within 0.83 degree of the whole IP, so the model_agreement row is missed under this fault, though the fault is planted on the function row.

## Failures and fixes

**VCO stack at ss_cold.** The first core (nfet_01v8_lvt 40/0.15 um with its body on vss, pfet_01v8_lvt 80/0.35 um) left -0.03 V for the tail at ss, -40 C and 1.62 V. The gate drops were cut by widening both pairs (375/0.35 and 640/0.35 um) and by tying the NMOS body to its source in an isolated p-well, which gains 48 mV. The tail node now sits at 0.326 V at DC there.

**Tank clipping.** The same small gate drive that closes the stack lets the core devices enter triode once the swing passes about 0.45 V at tt. The tank is voltage limited at 0.69 to 0.73 V with 2.2 to 4.9 % of 3rd harmonic instead of 1.25 %. Through the filter this harmonic costs about 0.6 to 0.95 degree of phase error at tt (quadrature bench), close to its 0.6 degree share. No fix is in yet.

**Tuning range compressed by the larger core.** The large core's capacitance falls as the amplitude falls toward code 15, so the range shrank to 2.286 to 2.617 GHz. The bank unit, the switches, the varactor and its coupling capacitor were scaled by 1.22 and the fixed capacitor was cut from 1.5 to 0.3 pF.

**Band's bottom at low passives in the cold.** Where low passives met ss or tt transistors at -40 C, code 15 at vtune = vdd gave 2.406 to 2.439 GHz at 1.62 and 1.98 V, so the bottom of the band was out of reach (tuning bench, whole IP with the core extracted). Almost all of the tank's capacitance is MIM, which is least with low passives, and in the cold the pfet_01v8 varactor's threshold is highest, so with vtune no higher than vdd it adds the least. The four sign-off corners pair low passives only with ff transistors, whose larger capacitance hid the miss. The bank's unit MIM went from 7.2 to 8.0 um (108 to 134 fF) and each switch grew with it, to 200 um for the MSB, so the bank's Q holds (32 at tt and 18.6 at ss_hot at code 15, vco_devices bench). The LSB is 60 fF differential at tt. The larger bank lowers code 8, which the startup bench runs, and at ff, 125 C and 1.62 V with high passives the whole IP's tank then settled at 0.497 V, under the 0.5 V that the startup measurement needs. The PMOS pair went from 480 to 400 um, which drops more at the same current, so the tank's common mode sits lower and the tank reaches 0.525 V there. The narrower pair has less capacitance and lifts the band's ends by 24 to 72 MHz, and the tail mirror at ss_cold keeps its Vds (0.144 V, startup bench), because the cascode takes up the larger drop. At ss_lowrc_cold code 15 now reaches 2.384 GHz, and at ff_highrc_hot_lv code 0 gives 2.611 GHz with a least overlap of adjacent codes of 17.5 MHz (tuning bench). The model bench's limiter runs end 12.5 cycles after their window opens, at each case's own frequency, because code 15 at ss_hot (2.14 GHz) no longer fitted a fixed 17.5 ns run. signoff/helquad_crossings.toml holds the tuning rows at ss_lowrc_cold in CI, and `make crossings` runs the tuning bench at every crossing (doc/crossings.md).

**Off bank node above vdd.** With the bank inverters on vdd an off node peaked at 2.39 V at ff_cold, all of it across the off switch's gate oxide. The inverters now pull up to a divider at 0.7 vdd, which brings the peak to 1.79 V while the node's lowest point (0.80 V at ss_hot) still holds the switch off.

**Tank start in the benches.** The coil is a short at DC, so an .ic that holds the tank nodes apart drives a current through it, and an .ic held during the operating point starts the coil with that current (1 mV over 3.07 ohm is 0.33 mA, a 10 mV start rather than 1 mV). Every bench now solves a balanced operating point and puts the start in as charge, a differential current pulse between the tank nodes. The startup bench uses 2.1 fC, which is 1 mV on the tank's capacitance, and the whole-chain benches use 1.2 pC, which puts the tank near 0.6 V at once. Charge leaves every AC-coupled node where the operating point found it.

**Bias settling after the tank starts.** In the first cut the cascode gate of the tail mirror was the iref pin. Once the tank swung, the tail's 2nd harmonic moved it from 0.943 to 0.897 V with a time constant near 8 ns, and the frequency drifted by about 40 MHz over 30 ns. The cascode gate now has its own diode branch (200 uA, at first through a 900 ohm res_high_po and a replica of the tail's cascode device, now through one diode-connected device, see the tail margin note) with 2.5 pF of MIM to vss. A 40 ns whole-chain run at code 8 and mid tune (schematic, kick start, before the VCO's PMOS pair was narrowed) gave:

| Corner | Cascode gate move after the kick | Frequency within 1.6 MHz of its value at 34 ns from | Phase error within 0.05 degree of its value at 35 ns from |
|---|---|---|---|
| tt | 10 mV, settled by 20 ns | 6.5 ns | 12.5 ns |
| ss_cold | 17 mV, settled by 20 ns | 9.5 ns | 26 ns |
| ss_hot | not read | 3.5 ns | 17 ns |
| ff_cold | not read | 6.5 ns | 9.5 ns |

The tank is at full amplitude within 0.5 ns of the kick, so the frequency settles in 3.5 to 9.5 ns, not within the 5 ns that the plan aims at. A slow drift of about 0.1 MHz a ns remains at every corner, because the varactor gates are biased through 50 kohm and their nonlinear capacitance moves their DC level with a time constant near 70 ns. The phase error settles more slowly than the frequency at ss_cold, with a time constant near 7 ns. Resistors of 5 kohm in place of the buffer's 20 kohm gate bias made no difference there, and the node that sets this time constant was not found. The limiters' self-bias (50 kohm on the 153 fF coupling MIM, about 7.7 ns) was the next suspect, and one comparison refutes it. Two 60 ns function runs at ss_cold on the schematic, one with every feedback resistor halved (l = 12.25 um), gave time constants of 6.3 to 7.7 ns and 7.1 to 8.3 ns (fits from 12, 15 and 20 ns to 60 ns), so halving the resistor does not halve the time constant. The halved resistor did shrink the slow part of the error about five times (a step of -0.51 against -0.10 degree at 15 ns). The quadrature at the limiter inputs moves by only 0.03 degree after 15 ns, so the slow part forms inside the limiters, while upstream the buffer's output common mode (5 to 6 ns), ppf_ref (9 to 11 ns) and the buffer gate bias buf_vg (about 10 ns) settle on similar time scales. Holding buf_vg with a source shortened the recovery to 3 to 6 ns but deepened the step, so it is at most part of the cause. The function, mismatch, supply and final quadrature runs therefore last 34 ns and are read over their last 10 cycles, and the quadrature search reads frequency from 26 ns. The tuning bench reads frequency from 10 ns to 14 ns, within 1.6 MHz of its settled value, which is small against the least overlap of adjacent codes.

**Tank amplitude at fast and hot.** The corner crossings (doc/crossings.md) showed the tank at 0.46 to 0.48 V at ff, 125 C and 1.62 V, where the startup measurement gives no figure under 0.5 V. The 640 um PMOS pair dropped so little there that the tank's common mode sat 0.22 V below vdd. A 480 um pair gave 0.51 to 0.54 V at those crossings and moved the band up by about 70 MHz, and the pair is 400 um wide since the bank grew (see the band's bottom above). The case is kept as the row startup_fast_hot of signoff/helquad.toml.

**Tail margin at slow, hot and low passives.** At ss, 125 C and 1.62 V with low passives, the VCO tail's bottom device kept at most 36 to 40 mV over Vdsat, against the 50 mV that the plan budgets (bias_tails, crossing record). The cascode gate's drop came from a 900 ohm res_high_po in its diode branch, so it followed the resistor corner and not the device. The branch is now one diode-connected nfet_01v8 (6.5/0.25 um) carrying the same 200 uA at twelve times the tail's current density, so the gap between the two cascode gates follows Vdsat over process and temperature. On the bias schematic at the four corners and the eight crossings (scratch runs of the bias_tails bench and a balanced operating point of the whole IP), the bottom device now keeps 75 mV or more over Vdsat, and the cascode keeps at least 49.6 mV more than its own 50 mV at the worst crossing (ss, -40 C, low passives), which leaves room for a drain-side switch of 20 mV. The crossing record (`make crossings`, run on 2026-12-24 15:53 UTC, no failures) now gives bias_vco_tail_min_v at every crossing, and the bottom device keeps 69.7 mV or more over Vdsat with the tail at 0.3 V. The cost is a wider tail current, 1.90 to 2.14 mA (within 10 percent of 2.0 mA), because the reference's own drain voltage moves with the resistor corner and the tail no longer follows it.

**Drawn filter.** The first drawing of the core followed the plan's matching literally, with three segments a resistor leg interleaved about a common centroid and the unit MIMs spread over an array with routing buses. Each filter net then carried 100 to 166 fF of wiring, the filter output fell from 52 to 11 mV, and the core's phase error reached 3.76 degrees at ss_hot. The capacitance at the joints between segments did most of the harm. Each leg is now one segment, and the filter is drawn as four compact slices (finding L1 of the design review), with about 19 fF of wiring on each middle node and output.

**Drawn limiters at ss_cold.** With the first drawing of the limiters, the whole IP's mismatch at ss_cold read a sigma of 4.16 degrees on the extracted core against 1.25 degrees on the schematic (30 samples each). Each gate node behind a coupling MIM carried about 15 fF of wiring and inverter 1's output 12.8 fF, most of it from the MIM's top plate spread over its bottom plate and from long resistor and gate routes. That divided the signal at the gates and slowed the chain at ss_cold. The MIMs are now reached through vias at the plate's edge, each sits beside the inverter it drives, and the bias resistors have their heads level with the nodes they serve. The gates now carry 6.1 and 6.6 fF, of which about 5 fF is the inverter's own gate wiring and the bottom plate, and inverter 1's output 5.1 fF. The sigma at ss_cold fell to 1.84 degrees, still above the schematic's, and the remaining gap was not traced. The schematic puts the MIM's top plate on the driving side, and LVS keeps the plates as drawn, so swapping them was not tried.

**Buffer output pole.** The plan's 4 GHz pole assumed a capacitive filter load. With the filter's series RC input there is no dominant pole and the bandwidth is 11 to 20 GHz. Forcing a pole with more capacitance would cost gain and linearity, so none was added.

**Mismatch figure of the first cut.** The first cut's mismatch bench read a sigma of 1.89 degree and missed the row, and a 16-draw scratch run outside signoff put 3.3 to 4.3 ps of edge sigma on each limiter chain. Neither figure held up. With the same cells, the revised mismatch bench (kick start, read over the last 10 cycles of 34 ns) gives a sigma of 0.554 degree, and the core's block bench under signoff gives 0.77 to 0.91 ps a chain edge. The samples of the two whole-IP runs share seeds and cells but do not correlate, so the first cut's start sequence (operating point, .ic of the tank common mode, reset) is taken to be at fault, though the step was not isolated. The record of attempts on the mismatch row holds the runs. The revised limiter keeps its AC-coupled inverter 2, because it cuts the edge shift a mV of offset at the first DC-coupled interface from 0.30 to 1.01 ps to 0.06 to 0.20 ps.

**Second coupling capacitor.** An 8.0 um MIM ahead of inverter 2 gave 3.96 times the gate (with Miller) at ff_cold, under the 4 that the plan asks for. It is now 8.2 um, which gives 4.16 there.

**Trip-point sigma at inverter 3.** Inverter 3 is now one unit, the size of the first cut's first DC-coupled receiver. Its own trip-point sigma is 4.40 mV at tt and 4.77 mV at ss_cold (limiter_mismatch, 600 draws a corner, schematic), the same as the first cut's receiver within sampling noise (4.34 and 4.71 mV). The receiver_trip row of that block configuration holds it to 4.7 mV and is missed at ss_cold by 0.006 mV, which is the first cut's own figure there, so inverter 3 was not grown further. The whole-IP mismatch row and the 30-sample run at ss_cold carry the effect on phase.

**Filter output amplitude.** The limiter's input and the drawn wiring load the filter, which gives 40 to 43 mV a phase in the core-alone bench and 42 to 64 mV in the whole IP (extracted core, four corners), against the planned 80 mV. The limiter reaches the rails at 20 mV at every corner in its block bench, so the swing row has margin.

**Function bench read before the bias settled.** The first function bench ran 24 ns and read the phase over its last 12 cycles. At ss_cold and ss_hot it printed 3.14 and 3.05 degrees, while the quadrature bench, which reads after 28 ns of a 40 ns run, gave at most 1.97 degrees in band. The limiters' self-bias (50 kohm on about 170 fF) and the tail bias were still moving. With 40 ns the function bench read 1.71 degrees at ss_cold and 1.26 degrees at ss_hot. The whole-chain decks now run 34 ns with the kick start (see the bias settling note above).

**Bench faults.** The supply bench's first measure named v(ip,in), which is no vector in a transient plot, and the bench now measures a difference vector. The phase_noise bench first saved its transient's vectors with a deck-level .save, after which ngspice's .noise run reported no data saved, so the bench now issues save only before its transient. A print of a vector that is not there only warns (checkvalid) and left the command benches' ngspice driver reading on, so that warning now fails a bench like an error. The limiter_loop bench must open the limiter's loop, so it includes the limiter's schematic itself, because signoff inlines only cells that a deck instantiates.
