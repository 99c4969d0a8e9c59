# helquad

helquad is the 2.4 GHz quadrature LO source of a low-power SKY130 radio. A complementary LC oscillator on a lumped coil of Q 10 is buffered by a linear, resistively loaded differential pair. A two-stage RC poly-phase filter splits the buffered signal into four phases, and four AC-coupled, self-biased inverter-chain limiters square them up. The outputs ip, qp, in and qn are rail-to-rail CMOS phases at 0, 90, 180 and 270 degrees, with Q lagging I, for 2.400 to 2.4835 GHz, 1.62 to 1.98 V and -40 to 125 C.

```
 iref --> bias ---tail---> vco + capbank <--- trim3..trim0
            |               |   ^ vtune
            |             coil
            |               | tank_p, tank_n
            +--tail, vg--> buffer (linear)
                            | buf_p (0 deg), buf_n (180 deg)
                  +---------v----------------------+
                  | core   ppf (2 stages)          |  90 and 270 deg inputs on ppf_ref
                  |   p0  p90  p180  p270          |
                  |   4 x limiter                  |
                  +---ip---qp---in---qn------------+
```

## Results

The table is the specification table of `signoff run signoff/helquad.toml` as .ci/run ran it in a fresh clone of commit ccfbf9f on 8 cores on 2026-12-25 (the same design as commit 6d40d7e, whose run gave the same table), at four corners: tt at 1.8 V and 27 C, ss_cold at 1.62 V and -40 C, ss_hot at 1.62 V and 125 C with high passives, ff_cold at 1.98 V and -40 C with low passives. In every whole-chain bench helquad_core (the filter and the four limiters) is simulated from its extracted layout (capacitance only), and the other blocks from their schematics with estimated wire loads. signoff marks such a mixed netlist "on the schematic". The limiter_loop row opens the loop inside the limiter, so its deck includes the limiter's schematic, and that row is a schematic figure. The model row compares the error model with the whole IP at codes 0, 8 and 15, and the phase-noise row is a Leeson estimate from .noise, a stretch row that gates nothing. The verdict of that run is SIGNOFF PASS, and both planted circuit faults were caught. The last four rows are the project's own: three hold the signed figures to both limits and one holds start-up at fast transistors, 125 C and 1.62 V. doc/datasheet.md gives every row at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quadrature phase error, mid code and mid tune, typical | at most 3 | 0.4828 | deg | tt | 0.4828 | 0.4828 | met on the schematic |
| Quadrature phase error, mid code and mid tune, every corner | at most 3 | 0.4828 | deg | tt | 0.0141 | 0.4828 | met on the schematic |
| Lowest frequency, code 15 and tune at its low end | at most 2.4 | 2.3307 | GHz | ff_cold | 2.1411 | 2.3307 | met on the schematic |
| Highest frequency, code 0 and tune at its high end | at least 2.4835 | 2.6818 | GHz | ss_hot | 2.6818 | 2.8553 | met on the schematic |
| Least overlap of adjacent codes' tuning ranges | at least 0 | 18.63 | MHz | ss_hot | 18.63 | 27.05 | met on the schematic |
| Quadrature phase error at 2.400, 2.442 and 2.4835 GHz | at most 3 | 0.5141 | deg | tt | 0.3017 | 0.5141 | met on the schematic |
| I/Q amplitude imbalance at the limiter inputs | at most 1 | 0.4223 | dB | ff_cold | 0.1588 | 0.4223 | met on the schematic |
| Peak differential output of each pair, 30 fF on each output | at least 600 | 1727.5 | mV | ss_hot | 1727.5 | 2130.2 | met on the schematic |
| Signed quadrature phase error, mean -/+ 3 sigma under mismatch | at least -5, at most 5 | -2.8421 | deg | tt, 3sigma of 30 samples | -2.8421 | 1.3827 | met on the schematic |
| Time to 90% of final amplitude from a 1 mV imbalance | at most 100 | 3.329 | ns | ss_cold | 3.329 | 3.329 | met on the schematic |
| Supply ramp to full-swing quadrature outputs, self-biased limiters included | at most 1000 | 138.08 | ns | ss_hot | 127.12 | 138.08 | met on the schematic |
| Phase margin of the limiter's self-bias feedback loop | at least 45 | 74.732 | deg | ss_cold | 74.732 | 96.922 | met |
| Supply current while running, 1.8 V and 27 C | at most 12 | 10.426 | mA | tt | 10.426 | 10.426 | met on the schematic |
| Model phase error against the extracted transistors | at most 0.5 | 0.2237 | deg | ss_cold | 0.0435 | 0.2237 | met on the schematic |
| Phase noise at 1 MHz offset, Leeson estimate from .noise | at most -112 | -120.22 | dBc/Hz | tt | -120.22 | -120.22 | met on the schematic (stretch) |
| Signed quadrature phase error, mid code and mid tune | at least -3, at most 3 | -0.4828 | deg | tt | -0.4828 | 0.1951 | met on the schematic |
| Signed phase error of largest magnitude at 2.400, 2.442 and 2.4835 GHz | at least -3, at most 3 | -0.5141 | deg | tt | -0.5141 | 0.4367 | met on the schematic |
| Signed imbalance of largest magnitude at the limiter inputs | at least -1, at most 1 | 0.4223 | dB | ff_cold | -0.2508 | 0.4223 | met on the schematic |
| Start-up at fast transistors, 125 C and 1.62 V | at most 100 | 5.533 | ns | ff_cold temp=125 vdd=1.62 | 5.533 | 5.533 | met on the schematic |

signoff/helquad_crossings.toml holds the same tuning rows at ss_lowrc_cold (ss, 1.62 V, -40 C, res and cap low), where the tank's capacitance is least and code 15 sits highest. In the same run it ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency at ss_lowrc_cold, code 15 and tune at its low end | at most 2.4 | 2.3838 | GHz | ss_lowrc_cold | 2.3838 | 2.3838 | met on the schematic |
| Highest frequency at ss_lowrc_cold, code 0 and tune at its high end | at least 2.4835 | 2.9124 | GHz | ss_lowrc_cold | 2.9124 | 2.9124 | met on the schematic |
| Least overlap of adjacent codes at ss_lowrc_cold | at least 0 | 27.65 | MHz | ss_lowrc_cold | 27.65 | 27.65 | met on the schematic |

signoff/helquad_core.toml judges the drawn core alone. In the same run it ended SIGNOFF PASS: zero DRC errors (KLayout deck and Magic), an LVS match, extraction, the planted layout fault caught by LVS, and the core-alone phase error at most 0.63 degree (ff_cold) against the specification's 3, driven through 300 ohm a side with 30 fF on each output.

Outside CI, doc/crossings.md records the shortest bench of each block and the tuning bench at the crossings of process, supply, temperature and passives that the four corners leave out, and doc/mismatch_slow.md records 30 mismatch samples at ss_cold and at ss_hot. The specification's mismatch row is judged at tt, and the project holds the same limits at the slow corners as its own goal. On the extracted core the goal is missed at both, with mean -/+ 3 sigma from -6.53 to 4.84 degrees at ss_cold and from -5.61 to 4.80 degrees at ss_hot (`make mismatch-slow` on commit 2540164's design, 2026-12-24), which stands in signoff/pending. doc/mismatch_split.md splits the spread by block and by limiter stage, and doc/attempts/mismatch_slow.md records the attempts.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 50 uA reference current, pushed into the pin |
| vtune | input | tuning voltage, 0 V to vdd, higher voltage gives lower frequency |
| trim3..trim0 | input | static trim word, trim3 is the MSB, code 0 gives the highest frequency |
| ip, in, qp, qn | output | rail-to-rail phases at 0, 180, 90 and 270 degrees, 30 fF each |

The trim word is static during operation. Drive the trim pins from CMOS levels; the benches drive them through 1 kohm.

## Blocks

Each block is one hand-written SPICE subcircuit in cells/. The top level helquad in cells/helquad.spice wires them and carries the estimated wire loads between blocks.

| Block | Contents |
|---|---|
| helquad_bias | Self-biased cascode reference for iref, 1:40 wide-swing cascode tail for the VCO (2.0 mA) whose cascode gate has its own 200 uA diode-connected device and 2.5 pF of MIM, 1:60 tail for the buffer (3.0 mA), buffer gate bias, and the quiet node ppf_ref with 3.8 pF of MIM |
| helquad_coil | 2.0 nH with 3.07 ohm in series (Q = 10 at 2.442 GHz), the only lumped model |
| helquad_vco | Cross-coupled nfet_01v8_lvt pair in an isolated p-well and pfet_01v8_lvt pair, pfet_01v8 inversion-mode varactor pair AC-coupled to the tank |
| helquad_capbank | Four binary-weighted bits of unit cap_mim_m3_1 (134 fF) with nfet_01v8 switches, one static inverter a bit biasing the switch nodes |
| helquad_buffer | Degenerated NMOS pair with 360 ohm res_high_po loads, inputs AC-coupled through a capacitive divider |
| helquad_ppf | Two RC stages of res_high_po (one 1.5 kohm segment a leg, w = 2.85 um) and unit cap_mim_m3_1, poles at 1.85 and 3.23 GHz |
| helquad_limiter | Five lvt inverters. Inverters 1 and 2 each AC-coupled through their own MIM (153 and 140 fF) and self-biased through 50 kohm of res_high_po |
| helquad_core | helquad_ppf and four identical helquad_limiter instances, drawn by layout/core.py and simulated from its extracted layout |

The IP has no logic. The trim word is static, and the capacitor bank's four inverters are simulated as transistors with the rest, so there is no logic bench and no digital flow.

The datasheet (doc/datasheet.md) is the user guide, with the results at every corner and the main curves. The design notes (doc/design_notes.md) keep each design failure with its cause and fix, and doc/notes/ holds each block's own bench results. doc/design_review.rst keeps the findings of the design review and the runs that cover them.

## Layout

![helquad_core as drawn](doc/img/helquad_core.png)

helquad_core is drawn by layout/core.py with klayout.db on the kit's layers (9292 um2 by signoff's area figure), from the device kinds in layout/devices.py. The script reads the filter's nets, unit counts and unit sizes from the filter's schematic and every device size of the limiter from the limiter's schematic, so the drawing follows the schematics and LVS checks how it is placed and wired. The filter is four slices side by side in the order 0, 90, 270, 180 with a dummy slice at each end, so each pair of opposite phases is symmetric about the centre. A slice holds its stage 1 capacitor as one column of seven unit MIMs, its two resistor legs on one poly strip whose middle head is the middle node, and its stage 2 capacitor as a column of four units, and the arrays sit in a ring of dummies tied to vss. Each ring closure is drawn like the other three paths. The limiter is one column with the input MIM on top, then inverter 1, the second MIM and inverters 2 to 5. Its bias resistors stand beside the rows, the gate ends on the nfet side and the output ends on the pfet side, and each coupling MIM has its met3 bottom plate on the driving side. The four limiters are identical instances in one orientation, in a row under the filter at their own width with a vss line between neighbours, and the four filter-to-limiter routes are drawn to the same length. Every port is labelled on metal in the top cell. doc/core_wiring.md lists each net's extracted wiring against its budget (`make core-wiring`). The picture is rendered from the GDS by scripts/render_core.py.

## Getting started

The project needs the sign-off command `signoff`, ngspice, Magic, KLayout, the SKY130 PDK under $PDK_ROOT and Python 3. The Makefile installs NumPy, pytest and the klayout module where they are missing, and matplotlib for `make plots`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

Draw the core and run the function bench at the typical corner, which prints its figures:

    make

Run the project's tests (pytest installs where it is missing):

    make test

Other targets are:

| Target | What it does |
|---|---|
| `make layout` | Draws helquad_core into build/gds/helquad_core.gds (layout/core.py) |
| `make bench BENCH=tuning CORNER=ss_cold` | One bench at one corner |
| `make signoff` | The whole sign-off run of signoff/helquad_core.toml, signoff/helquad.toml and signoff/helquad_crossings.toml |
| `make crossings` | The shortest bench of each block and the tuning bench at the corner crossings, outside CI, into doc/crossings.md |
| `make mismatch-slow` | The 30-sample mismatch runs at ss_cold and ss_hot, outside CI, into doc/mismatch_slow.md |
| `make mismatch-split` | Mismatch samples rerun with one block, and at ss_hot one limiter stage, at a time, outside CI, into doc/mismatch_split.md |
| `make core-wiring` | Draws and extracts the core, and writes its wiring capacitance per net and beside each MIM, against the wiring budgets, into doc/core_wiring.md |
| `make model-records` | The error model's sweeps over the band and the RC spread, and 10,000 mismatch draws, outside CI, into doc/model_records.md |
| `make plots` | The datasheet's plots in doc/img/, from the run folders of a sign-off run (`PLOT_BUILDS`, default build/signoff/helquad and build/signoff/helquad_crossings) |

CI (.ci/run) draws the core, runs the tests and then `signoff run` on every configuration in signoff/, and prints signoff/pending. `python3 scripts/render_core.py` renders the drawn core into doc/img/helquad_core.png.

## Benches

| Bench | Kind | What it does | Figure |
|---|---|---|---|
| function | deck | Whole IP at code 8 and vtune = vdd/2, phase error over the last 10 cycles of 34 ns | phase_error_deg |
| tuning | command | Whole IP at codes 0 to 15 with vtune at 0 V and vdd, in one ngspice session | f_low_ghz, f_high_ghz, overlap_min_mhz |
| quadrature | command | Trim search to 2.400, 2.442 and 2.4835 GHz within 2 MHz on the oscillator and buffer driving the filter, then the whole IP at each, trimmed once more where it lands over 2 MHz off | phase_error_max_deg, imbalance_max_db, swing_min_mv |
| mismatch | deck | As function, one mismatch sample a run | phase_error_deg (signed) |
| startup | deck | Tank released from a balanced operating point by 2.1 fC of differential charge (1 mV) | settle_ns |
| powerup | deck | vdd, iref, vtune and the trim pins ramped from 0 V in 100 ns | ready_ns |
| limiter_loop | deck | Loop gain of both self-bias loops of a limiter, each opened by a DC-closed, AC-open probe | phase_margin_deg (the worse loop) |
| supply | deck | Average supply current over 10 cycles while running | idd_ma |
| model | command | Block runs for every parameter of the error model, then the whole IP at codes 0, 8 and 15 at mid tune | agreement_deg |
| phase_noise | command | .noise of the tank and the core devices at code 8 and mid tune, Leeson estimate | pn_1mhz_dbc (stretch) |

Phase error is 360 f (tQ - tI) - 90 degrees, where tI and tQ are rising zero crossings of v(ip) - v(in) and v(qp) - v(qn), and each I crossing is paired with the first Q crossing after it. The error is wrapped to +/-180 degrees, so Q leading I reads 180 degrees. The function and quadrature figures are magnitudes, and the signed values are held to both limits by the project's own rows. Amplitude imbalance is 20 log10 of the ratio of the DFT fundamentals of the differential I and Q at the limiter inputs, over whole cycles. Swing is half the peak-to-peak of each differential output.

Every bench but startup and powerup starts the tank near full amplitude with 1.2 pC of differential charge after a balanced operating point, so every AC-coupled node starts where the operating point found it. The phase error settles with a time constant near 7 ns at ss_cold after that (its cause is not found, see the design notes), so the function, mismatch, supply and final quadrature runs last 34 ns and read their last 10 cycles. The quadrature search reads frequency from 26 ns, and the tuning bench from 10 ns to 14 ns, where it is within 1.6 MHz of its settled value.

The phase-noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the bench reads each device's noise from .noise at the balanced operating point and puts it into Leeson's formula with the tank's loaded Q and signal power. The bench prints a line saying so. The model bench's figures are model figures, printed beside the whole IP's.

The measurement code (helquad/measure.py), the error model (helquad/model.py), the phase-noise equations (helquad/phase_noise.py) and the ngspice session driver of the command benches (helquad/spicebench.py) have their tests in tests/. The block benches in benches/blocks/ run one block at a time through `signoff sim benches/blocks/NAME.toml BENCH --corner CORNER`.
