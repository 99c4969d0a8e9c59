# helquad datasheet

helquad is the 2.4 GHz quadrature LO source of a low-power SKY130 radio. You give it a reference current, a 4-bit trim word and a tuning voltage, and it returns four rail-to-rail CMOS phases (ip, qp, in and qn at 0, 90, 180 and 270 degrees, Q lagging I) anywhere from 2.400 to 2.4835 GHz, with I and Q within 3 degrees of quadrature from 1.62 to 1.98 V and from -40 to 125 C.

A complementary LC oscillator on a lumped coil of Q 10 sets the frequency. A linear, resistively loaded differential pair buffers the tank into a two-stage RC poly-phase filter, which splits it into four phases, and four AC-coupled, self-biased inverter-chain limiters square them up. The filter and the limiters form one drawn core, helquad_core, which every whole-chain simulation uses as extracted from its layout.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 50 uA reference current, pushed into the pin |
| vtune | input | Tuning voltage, 0 V to vdd. A higher voltage gives a lower frequency. |
| trim3..trim0 | input | Static trim word, trim3 is the MSB. Code 0 gives the highest frequency. |
| ip, in, qp, qn | output | Rail-to-rail phases at 0, 180, 90 and 270 degrees, for 30 fF each |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Process | SKY130 tt, ss and ff, passives high and low |
| Reference current | 50 uA |
| Output load | 30 fF on each output |
| Band | 2.400 to 2.4835 GHz, reached by a trim code and a tuning voltage |

The trim word is static while the IP runs. Drive the trim pins from CMOS levels (the testbenches drive them through 1 kohm). The IP has no logic: the capacitor bank's four inverters follow the static trim pins and are simulated as transistors with the rest, so there is no logic bench and no digital flow.

## Using the IP

Choose the trim code first and then close your PLL on vtune. Each code covers 47 to 80 MHz over the tuning pin, and adjacent codes overlap by at least 24.9 MHz at every corner, so every frequency in the band is reachable. The quadrature bench's trim search shows how: it brackets the target between the codes' ends at vtune = 0 V and vdd and then searches the tuning voltage. The filter is not trimmed, because its two stages are staggered about the band centre so that the quadrature holds over the RC spread of process and temperature.

The oscillator starts by itself. From a 1 mV imbalance it reaches 90 % of its final amplitude in about 3 ns, and from a supply ramp of 100 ns both output pairs swing 600 mV or more within 140 ns, including the settling of the limiters' self-bias.

## Results

The table gives each row of the specification at each corner of the CI run named in its heading note. The corners are tt at 1.8 V and 27 C, ss_cold at 1.62 V and -40 C, ss_hot at 1.62 V and 125 C with high passives, and ff_cold at 1.98 V and -40 C with low passives. The source column says what was simulated. "Transistors, core extracted" means the whole IP with helquad_core from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads. The limiter loop is opened inside the limiter, so that row comes from the limiter's schematic. The model row compares the error model with the same whole IP. The phase-noise row is an estimate, because ngspice has no periodic noise analysis, and it gates nothing. A cell reads "not run" where the specification asks for the row at fewer corners, and the mismatch row gives mean - 3 sigma to mean + 3 sigma of 30 samples.

<!-- results: begin -->
<!-- results: end -->

## Curves

Every plot is drawn by `make plots` (scripts/plots.py) from the run folders of a sign-off run, and each PNG names the run folder that it came from in its text comment.

![Tuning curves](img/tuning.png)

The tuning curves show each code's frequency against vtune at tt and at the corners of largest and smallest RC. The shaded band is 2.400 to 2.4835 GHz.

![Phase error and imbalance against frequency](img/phase_error_band.png)

Phase error and imbalance against frequency at each corner. The markers are the whole IP (the quadrature bench at the band edges and centre, and the model bench at codes 0, 8 and 15 at mid tune), and the lines are the error model with its parameters from the model bench at the same corner.

![Mismatch histogram](img/mismatch_tt.png)

![Start-up envelope](img/startup_ss_cold.png)

The start-up envelope at ss, -40 C and 1.62 V, from a balanced operating point and 2.1 fC of differential charge (1 mV on the tank).

![helquad_core as drawn](img/helquad_core.png)

## Phase noise

The phase_noise bench estimates the oscillator's phase noise with Leeson's formula, L = 10 log10[(2 F k T / P) (1 + (f0 / (2 Q df))^2)], at code 8 and mid tune. An AC sweep across the tank gives its loaded Q and parallel loss, once the cross-coupled pairs' negative conductance is added back. A .noise run at the resonance gives every device's share of the noise current across the tank, and F is their sum over that of the tank's loss alone. The signal power comes from the running tank. At tt the estimate is -119.94 dBc/Hz at 1 MHz offset (Q = 7.56, F = 5.29, 0.72 dBm in the tank, figure of merit 182.3 dBc/Hz), of which the NMOS pair makes 67 %, the PMOS pair 18 % and the coil 14 %. The bench checks that the poly resistors make their thermal noise in .noise and fails if one does not.

Treat the figure as an estimate. It reads the pairs' noise at the balanced operating point, where their gm is largest, and has no cyclostationary weighting, so it is likely pessimistic. It leaves out the tail's noise near 2 f0, flicker noise, AM-to-PM in the varactors and noise on vtune and the trim pins.

## Error model

helquad/model.py predicts the phase error and imbalance from the filter's parts, the buffer and the limiters. It solves the loaded filter at f0 to 5 f0 from the netlist that the run simulates (the extracted core, with its wiring and the capacitance between neighbouring limiters), drives it with the buffer as a Norton source, and takes each limiter's decision from its input waveform, its delay against amplitude for each edge and the weight of each harmonic at that edge. The model bench measures every parameter in block runs at the same corner and compares the model with the whole IP at codes 0, 8 and 15. doc/design_notes.md gives its agreement and the four faults found while building it.

The model makes sweeps that are too long for CI. `make model-records` sweeps phase error and imbalance over the band and over an RC spread of 0.6 to 1.5 of nominal, and draws 10,000 mismatch samples from sigmas measured in block runs. It writes doc/model_records.md with the command, the date and every figure, failures included.

## Open items

signoff/pending lists what is not met yet, and CI prints it. It holds two items.

- At ss, 125 C and 1.62 V with low passives, the VCO tail's bottom device keeps 40 mV over Vdsat, against the 50 mV that the design budgets. The tail still carries its current there (doc/crossings.md).
- At ss_cold the whole IP's mismatch on the extracted core gives mean + 3 sigma of 6.17 degrees, against 4.42 degrees on the schematic. The specification's mismatch row is judged at typical, where it is met (doc/mismatch_ss_cold.md).

## Running the benches

You need `signoff`, ngspice, Magic, KLayout, the SKY130 PDK under $PDK_ROOT and Python 3. `make` draws the core and runs the function bench at tt. `make bench BENCH=name CORNER=corner` runs one bench at one corner, for example `make bench BENCH=model CORNER=ss_hot`. `make signoff` runs both sign-off configurations whole, and only a last line of SIGNOFF PASS is signed off.

| Bench | What it does |
|---|---|
| function | Whole IP at code 8 and vtune = vdd/2, phase error over the last 10 cycles of 34 ns |
| tuning | Whole IP at codes 0 to 15 with vtune at 0 V and vdd |
| quadrature | Trim search to 2.400, 2.442 and 2.4835 GHz, then phase error, imbalance and swing of the whole IP at each |
| mismatch | As function, one mismatch sample a run, 30 samples at tt |
| startup | Time to 90 % of the final envelope from 1 mV of imbalance, at ss_cold |
| powerup | Supply and inputs ramped from 0 V in 100 ns, time until both pairs swing 600 mV |
| limiter_loop | Phase margin of both self-bias loops of a limiter |
| supply | Supply current while running |
| model | Block runs for the model's parameters, then the whole IP at codes 0, 8 and 15 |
| phase_noise | Leeson estimate from .noise of the tank and the core devices |
| core_alone | The drawn core alone, driven through the buffer's output impedance (signoff/helquad_core.toml) |
