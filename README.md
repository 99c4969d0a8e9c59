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

RESULTS_TABLE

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
| helquad_bias | Self-biased cascode reference for iref, 1:40 wide-swing cascode tail for the VCO (2.0 mA), 1:60 tail for the buffer (3.0 mA), buffer gate bias, and the quiet node ppf_ref with 3.8 pF of MIM |
| helquad_coil | 2.0 nH with 3.07 ohm in series (Q = 10 at 2.442 GHz), the only lumped model |
| helquad_vco | Cross-coupled nfet_01v8_lvt pair in an isolated p-well and pfet_01v8_lvt pair, pfet_01v8 inversion-mode varactor pair AC-coupled to the tank |
| helquad_capbank | Four binary-weighted bits of unit cap_mim_m3_1 with nfet_01v8 switches, one static inverter a bit biasing the switch nodes |
| helquad_buffer | Degenerated NMOS pair with 300 ohm res_high_po loads, inputs AC-coupled through a capacitive divider |
| helquad_ppf | Two RC stages of res_high_po (3 x 500 ohm, w = 2.85 um) and unit cap_mim_m3_1, poles at 1.85 and 3.23 GHz |
| helquad_limiter | 140 fF coupling capacitor, self-biased first inverter (2 x 25 kohm feedback), four more inverters |
| helquad_core | helquad_ppf and four identical helquad_limiter instances |

The design notes (doc/design_notes.md) keep each design failure with its cause and fix, and doc/notes/ holds each block's own bench results. doc/design_review.rst keeps the findings of the design review and the runs that cover them.

## Getting started

The project needs the sign-off command `signoff`, ngspice, the SKY130 PDK under $PDK_ROOT and Python 3 with NumPy. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

Run the function bench at the typical corner, which prints its figures:

    make

Run the project's tests (pytest installs where it is missing):

    make test

Other targets are `make bench BENCH=tuning CORNER=ss_cold` for one bench at one corner and `make signoff` for the whole sign-off run, which CI (.ci/run) runs on every configuration in signoff/ before it prints signoff/pending.

## Benches

| Bench | Kind | What it does | Figure |
|---|---|---|---|
| function | deck | Whole IP at code 8 and vtune = vdd/2, phase error over 10 cycles | phase_error_deg |
| tuning | command | Whole IP at codes 0 to 15 with vtune at 0 V and vdd, in one ngspice session | f_low_ghz, f_high_ghz, overlap_min_mhz |
| quadrature | command | Trim search to 2.400, 2.442 and 2.4835 GHz within 2 MHz, then the whole IP at each | phase_error_max_deg, imbalance_max_db, swing_min_mv |
| mismatch | deck | As function, one mismatch sample a run | phase_error_deg (signed) |
| startup | deck | Tank released with a 1 mV imbalance from its operating point | settle_ns |
| powerup | deck | vdd, iref, vtune and the trim pins ramped from 0 V in 100 ns | ready_ns |
| limiter_loop | deck | Loop gain of the first limiter stage, opened by a DC-closed, AC-open probe | phase_margin_deg |
| supply | deck | Average supply current over 10 cycles while running | idd_ma |

Phase error is 360 f (tQ - tI) - 90 degrees, where tI and tQ are rising zero crossings of v(ip) - v(in) and v(qp) - v(qn), and each I crossing is paired with the first Q crossing after it. The error is wrapped to +/-180 degrees, so Q leading I reads 180 degrees. The function and quadrature figures are magnitudes, and the signed values are held to both limits by the project's own rows. Amplitude imbalance is 20 log10 of the ratio of the DFT fundamentals of the differential I and Q at the limiter inputs, over whole cycles. Swing is half the peak-to-peak of each differential output.

Every bench but startup and powerup starts the tank near full amplitude. The tank's common mode is read from an operating point first and written into the .ic, because a common-mode step drifts the AC-coupled gates for tens of ns. The bias also settles for about 30 ns once the tank swings, so the tuning and quadrature benches read frequency only after 30 ns.

The measurement code (helquad/measure.py) and the ngspice session driver of the command benches (helquad/spicebench.py) have their tests in tests/. The block benches in benches/blocks/ run one block at a time through `signoff sim benches/blocks/NAME.toml BENCH --corner CORNER`.
