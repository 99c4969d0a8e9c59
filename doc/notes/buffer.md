# Bias and buffer

## Design

helquad_bias takes the 50 uA reference into a self-biased cascode mirror. The reference current flows through a 3.6 kOhm res_high_po from the iref pin to the bottom gate, so the iref pin is the cascode gate and every bottom device runs at a Vds of about iref times that resistor, less the cascode's body effect (about 0.15 V). The mirror unit is one nfet_01v8 of 20 um by 0.25 um in two fingers at 2.5 uA/um, which keeps Vdsat near 60 mV at ss and -40 C. The VCO tail is 40 units with a cascode of 40 units, so it stays in saturation down to about 0.28 V. The buffer tail is 60 units without a cascode, because the buffer's gate bias holds its drain near the reference's bottom Vds, where the mirror is accurate.

buf_vg comes from a replica of the buffer. A PMOS mirror feeds 50 uA into a diode-connected nfet_01v8_lvt of one thirtieth of a buffer input device, whose source resistor carries thirty times the degeneration drop plus the wanted tail voltage. The buffer's tail then sits near 0.16 V at every corner. ppf_ref is the buffer's output common mode, made by 50 uA through thirty load resistors' worth of res_high_po (9 kOhm) and held by 3.8 pF of cap_mim_m3_1. The bias block draws 0.2 mA from vdd in four branches, the reference included.

No start-up circuit is needed. The reference current forces every branch, and no loop in the block can hold a zero-current state. The bias_tails testbench shows this by ramping vdd and the reference current from zero in 100 ns.

helquad_buffer is an nfet_01v8_lvt differential pair, 16 um by 0.15 um in four fingers a side, with 43 Ohm of degeneration a side and 300 Ohm loads, all res_high_po. Each input sees 120 fF of cap_mim_m3_1 from the tank and 160 fF to vss, plus the gate, and is biased from vg through 20 kOhm. The pair is short and narrow, so it runs velocity saturated at 94 uA/um, where its gm is nearly flat. The pair runs on 3.0 mA. lvt devices are used because buf_vg must stay low enough at 1.62 V for the PMOS that feeds the replica. out_p is the drain of the device driven from tank_n, so it is in phase with tank_p.

| Pin | Block | Function |
|---|---|---|
| iref | bias | 50 uA in, sets every current |
| vco_tail | bias | sinks 2.0 mA, cascoded, 1:40 |
| buf_tail | bias | sinks 3.0 mA, 1:60 |
| buf_vg | bias | buffer gate bias from the replica |
| ppf_ref | bias | buffer output common mode, 3.8 pF to vss |
| tank_p, tank_n | buffer | AC-coupled inputs |
| tail, vg | buffer | from buf_tail and buf_vg |
| out_p, out_n | buffer | into the filter |

## Testbenches

The configuration benches/blocks/buffer.toml lists both cells and two testbenches. Run each at one corner with, for example:

    signoff sim benches/blocks/buffer.toml buffer_tone --corner ss_cold

bias_tails ramps vdd and iref from zero in 100 ns, holds vco_tail at 0.5 V and buf_tail at 0.16 V, and takes the supply current, buf_vg and ppf_ref at 550 to 600 ns. The settling time is the last time that either tail current crosses 99 percent of its final value. A DC sweep of vco_tail then gives the tail current at 0.3, 0.5 and 0.8 V and the lowest vco_tail at which both VCO tail devices keep Vds at Vdsat + 50 mV or more. An AC current into ppf_ref gives its impedance at 2.442 GHz.

buffer_tone drives the tank pins with a 0.8 V peak differential sine at 2.442 GHz around 0.9 V through 10 Ohm a side, loads each output with 670 Ohm of res_high_po in series with 100 fF of cap_mim_m3_1, and takes the tail from helquad_bias. Amplitudes and 3rd harmonics come from a DFT over cycles 5 to 15. The added 3rd harmonic is the output's less the tank's. The phase is that of the output's fundamental against the tank's, four-quadrant, so an inverted output would read near 180 degrees. An AC run with differential drive gives the gain, the -3 dB frequency below the peak gain, and the input capacitance a side (the imaginary part of the tank current over the tank voltage). The tail margin is the smallest tail voltage less the tail device's Vdsat, which must be 50 mV or more.

## Results

Every figure comes from the schematic. bias_tails and buffer_tone were run at tt, ss_cold, ss_hot and ff_cold.

| Figure | Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| VCO tail at 0.3 V (mA) | bias_tails | 1.982 | 2.002 | 1.994 | 1.962 |
| VCO tail at 0.5 V (mA) | bias_tails | 1.993 | 2.011 | 2.007 | 1.973 |
| VCO tail at 0.8 V (mA) | bias_tails | 2.002 | 2.018 | 2.015 | 1.984 |
| Lowest vco_tail in saturation (V) | bias_tails | 0.277 | 0.274 | 0.331 | 0.235 |
| Bottom, cascode margin at 0.3 V (mV) | bias_tails | 70, 72 | 100, 75 | 70, 20 | 66, 113 |
| Bias supply current, iref included (uA) | bias_tails | 199 | 197 | 198 | 200 |
| Tail settling after the ramp starts (ns) | bias_tails | 130 | 129 | 133 | 129 |
| ppf_ref (V) | bias_tails | 1.347 | 1.126 | 1.082 | 1.599 |
| ppf_ref impedance at 2.442 GHz (Ohm) | bias_tails | 17.1 | 15.2 | 15.2 | 19.4 |
| buf_vg (V) | buffer_tone | 1.142 | 1.246 | 1.267 | 1.036 |
| Buffer tail current (mA) | buffer_tone | 3.023 | 3.033 | 3.025 | 3.046 |
| Buffer tail voltage (V) | buffer_tone | 0.164 | 0.173 | 0.186 | 0.155 |
| Buffer tail margin over Vdsat (mV) | buffer_tone | 85 | 110 | 83 | 93 |
| Gate amplitude (mV peak differential) | buffer_tone | 315 | 319 | 319 | 311 |
| Output amplitude (mV peak differential) | buffer_tone | 356 | 387 | 328 | 366 |
| Added 3rd harmonic (percent) | buffer_tone | 0.31 | 0.34 | 0.34 | 0.38 |
| Output phase against tank_p (deg) | buffer_tone | -12.7 | -12.5 | -12.7 | -11.8 |
| Output DC (V) | buffer_tone | 1.346 | 1.115 | 1.089 | 1.592 |
| -3 dB frequency (GHz) | buffer_tone | 14.3 | 11.2 | 11.7 | 20.2 |
| Gain at 2.442 GHz below its peak (dB) | buffer_tone | 1.70 | 2.02 | 2.08 | 1.23 |
| Gain at 7.326 GHz against 2.442 GHz (dB) | buffer_tone | -1.03 | -0.82 | -0.74 | -1.31 |
| Input capacitance a side (fF) | buffer_tone | 72.7 | 82.5 | 82.5 | 63.8 |
| Buffer supply current (mA) | buffer_tone | 3.02 | 3.03 | 3.02 | 3.05 |

## How the sizes were found

An operating-point sweep of a 10 um nfet_01v8 and nfet_01v8_lvt at tt and ss_cold set the mirror's current density. At ss_cold, 1 to 2.5 uA/um gives a Vdsat of 55 to 75 mV. That deck was not kept.

The buffer was sized with an exploration deck (ideal 3 mA tail and ideal gate bias, not kept) at tt and ss_cold, over six pairs from 12 um to 60 um wide with 0 to 142 Ohm of degeneration. The 3rd harmonic scaled with the square of the output amplitude, and the narrow, velocity-saturated pairs gave the least of it for a given output. 16 um with 43 Ohm gives the gain needed for 0.35 V out from 0.3 V at the gate, with 1.08 V of gate-source and degeneration drop at ss_cold, so buf_vg stays near 1.25 V there.

## Failures and fixes

The first bias cut used 0.5 um mirror devices twice as wide. Its tails settled 286 ns after the start of the ramp, because 50 uA had to charge about 17 pF of gate capacitance. Halving both width and length kept W/L and cut the gate area to a quarter, and settling went to 130 ns.

With the replica set for a 0.22 V buffer tail, the tail carried 3.16 mA, 5 percent high, because the tail device's Vds was well above the reference's bottom Vds. A shorter replica resistor moved the tail to about 0.165 V, which gives 3.02 mA and still leaves 83 mV or more over Vdsat at every corner.

## Open points

You should note the following before the blocks are used at the top level.

- The plan asked for an output pole near 4 GHz, which assumed a capacitive filter load. With the filter's series RC the response has no dominant pole. The gain is 1.2 to 2.1 dB down at the carrier and falls slowly above it, so the -3 dB frequency is 11 to 20 GHz and moves with a few fF. Adding capacitance to make a 4 GHz pole would cost gain and then linearity. The 3rd harmonic is passed 0.7 to 1.3 dB below the carrier's gain, so most of the tank's own 3rd harmonic reaches the filter.
- At ss_hot the VCO tail needs 0.331 V, not 0.3 V, and its cascode keeps only 20 mV over Vdsat at 0.3 V. This is met if the VCO's tail node sits higher there than at ss_cold, as the lower thresholds suggest.
- The 40-unit VCO tail adds about 800 um of drain junction to vco_tail.
- The buffer loads each tank pin with 64 to 83 fF.
- The buffer's output falls to 328 mV at ss_hot.

Not run: the cross corners (fast and hot at low supply, passives against transistors), mismatch, noise, the buffer on the real tank and filter, and the top level.
