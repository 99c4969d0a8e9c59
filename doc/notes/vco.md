# VCO, capacitor bank and coil

## Design

The oscillator is a complementary cross-coupled pair on the lumped coil (helquad_coil, 2.0 nH in series with 3.07 ohm, so Q = 10 at 2.442 GHz, plus 10 fF of estimated wire load on each lead). The NMOS pair (nfet_01v8_lvt, 375/0.35 um, 75 fingers) has its sources on `tail`, and the PMOS pair (pfet_01v8_lvt, 400/0.35 um, 80 fingers) has its sources on vdd. The tail current of 2.0 mA comes from helquad_bias. The NMOS pair sits in an isolated p-well with its body tied to `tail`.

The core devices are large because the stack must close at ss, -40 C and 1.62 V (Design review of the plan, finding R8). There the gate drop at 1 mA is 0.65 V for the NMOS (0.70 V with the body on vss) and about 0.68 V for the PMOS, which leaves 0.29 V on the tail node at DC. The PMOS pair is kept narrow, because at ff, 125 C and 1.62 V a wider pair drops so little that the tank's common mode sits close to vdd and its swing is cut. With high passives there the whole IP's tank settles at 0.525 V at code 8 (startup bench), above the 0.5 V that the startup measurement needs, where 480 um gave 0.497 V with the present bank and 640 um gave 0.45 to 0.48 V with the first one. The tail mirror at ss_cold keeps the same Vds at 400 um as at 480 um, because the cascode takes up the larger drop. nfet_01v8_lvt has a lower threshold at 0.35 um than at 0.15 um, so the longer device gives the same drop with less gate area. The core adds about 1 pF to the tank, and a small fixed MIM pair (8.0 x 8.0 um, plates reversed for symmetry) sets code 0 to about 2.78 GHz at tt.

The varactor is a pfet_01v8 pair (98/0.5 um, 20 fingers) with source and drain on vtune and the well on vdd. Each gate is coupled to its tank side through a 1.1 pF cap_mim_m3_1 (about three times the varactor's largest capacitance) and held at vss through 50 kohm of res_high_po (Design review of the plan, finding R6). Seen from one tank side, the branch moves from 64 fF to 290 fF as vtune goes from 0 V to 1.8 V at tt, with most of the change between 0.6 V and 1.2 V.

The bank (helquad_capbank) has four binary bits. A bit is a string of unit MIM capacitors (8.0 x 8.0 um, 134 fF) from tank_p to node a, an nfet_01v8 switch from a to b with its gate on the trim pin, and the same string from b to tank_n. The MSB has 8 units a side and a 200 um switch, and the smaller bits scale down from there. At code 15 the bank's Q is 32 at tt and 18.6 at ss_hot. One static inverter a bit drives the 50 kohm res_high_po bias resistors on a and b, so an on bit holds its nodes at vss and an off bit holds them at the inverter's high level (Design review of the plan, finding R7). The inverters pull up to a divider at 0.7 vdd (9 uA), which keeps an off node's peak at 1.83 V at ff_cold, below the 1.98 V supply. The small-signal LSB is 60 fF differential at tt and 69 fF at ss_cold. It is sized for the band's bottom at ss, -40 C and 1.62 V with low passives, where the MIM is least and the varactor inverts least, and the core's capacitance also falls as the amplitude falls toward code 15, which compresses the tuning range.

| Cell | Ports |
|---|---|
| helquad_coil | tank_p tank_n vss |
| helquad_vco | vdd vss tail tank_p tank_n vtune |
| helquad_capbank | vdd vss tank_p tank_n trim3 trim2 trim1 trim0 |

## Running the benches

The configuration is benches/blocks/vco.toml. Run one bench at one corner from the project root, for example:

    signoff sim benches/blocks/vco.toml vco_tuning --corner tt

| Bench | What it does | Time |
|---|---|---|
| vco_devices | Diode drops of candidate core devices at 1 mA, bank capacitance and Q at codes 0, 1, 8 and 15, and one varactor branch against vtune, all at 2.442 GHz | 2 s |
| vco_tuning | Codes 0 to 15 with vtune at 0 V and at vdd, then code 8 at vdd/2, in one ngspice session. Prints the frequencies, the overlap of adjacent codes, the varactor span in code steps, the amplitude, the 3rd harmonic and the peak voltages | 30 s |
| vco_startup | DC operating point, small-signal conductance of the core against the tank loss at 2.442 GHz, and a 60 ns start-up from a 1 mV imbalance at code 8 and vtune = vdd/2 | 100 s |

The testbenches stand in for the neighbouring blocks. The tail is an ideal 2.0 mA sink from `tail`, each tank side carries the buffer's input divider (a 118 fF cap_mim_m3_1 in series with 200 fF to vss), the trim pins are driven through 1 kohm, and vtune comes from a DC source. Frequency is taken from 10 rising zero crossings of v(tank_p) - v(tank_n) after 4 ns, and the amplitude and harmonics come from the same window.

Note that you can't start the tank with an .ic across tank_p and tank_n. The coil is a short at DC, so the operating point then carries 130 mA through it, and the transient stalls in a 40 V swing. vco_tuning instead injects 0.8 pC differentially in the first 50 ps, which starts the tank near its full amplitude. vco_startup injects 2.1 fC, which is 1 mV across the tank.

## Results

Every figure below comes from the schematic, run with `signoff sim benches/blocks/vco.toml BENCH --corner CORNER` on 2026-12-25. The two crossings have the settings that benches/crossings/crossings.toml gives them (ss, 1.62 V, -40 C with res and cap low; ff, 1.62 V, 125 C with res and cap high), run through a scratch copy of the block configuration with those corners added. The block bench reads 9 to 15 MHz above the whole IP, whose tuning figures are in the README and the datasheet. Frequencies are in GHz, and the amplitude is the peak differential tank voltage at code 8 and vtune = vdd/2.

| Figure (bench vco_tuning) | tt | ss_cold | ss_hot | ff_cold | ss_lowrc_cold | ff_highrc_hot_lv |
|---|---|---|---|---|---|---|
| Code 0, vtune 0 V (highest) | 2.784 | 2.860 | 2.698 | 2.839 | 2.927 | 2.620 |
| Code 0, vtune vdd | 2.706 | 2.778 | 2.625 | 2.760 | 2.844 | 2.554 |
| Code 8, vtune 0 V | 2.503 | 2.528 | 2.408 | 2.577 | 2.653 | 2.344 |
| Code 8, vtune vdd/2 | 2.493 | 2.526 | 2.390 | 2.570 | 2.651 | 2.323 |
| Code 8, vtune vdd | 2.443 | 2.466 | 2.352 | 2.515 | 2.588 | 2.293 |
| Code 15, vtune 0 V | 2.305 | 2.293 | 2.200 | 2.392 | 2.453 | 2.148 |
| Code 15, vtune vdd (lowest) | 2.256 | 2.243 | 2.154 | 2.341 | 2.399 | 2.106 |
| Overlap, codes 0 and 1 (MHz) | 38.8 | 36.4 | 33.5 | 42.3 | 44.3 | 28.7 |
| Overlap, codes 7 and 8 (MHz) | 30.2 | 26.9 | 24.2 | 34.9 | 36.5 | 21.4 |
| Overlap, codes 14 and 15 (MHz) | 23.9 | 20.5 | 19.0 | 27.6 | 28.5 | 17.3 |
| Smallest overlap, all 15 pairs (MHz) | 23.9 | 20.5 | 19.0 | 27.6 | 28.5 | 17.3 |
| Smallest varactor span (code steps) | 1.91 | 1.67 | 1.69 | 2.12 | 2.07 | 1.66 |
| Amplitude (V) | 0.743 | 0.833 | 0.648 | 0.790 | 0.887 | 0.512 |
| 3rd harmonic (percent of fundamental) | 3.0 | 2.6 | 1.7 | 4.4 | 4.1 | 1.6 |
| Tail node, mean while oscillating (V) | 0.935 | 0.630 | 0.773 | 1.118 | 0.628 | 0.908 |
| Off MSB node a3, peak (V) | 1.69 | 1.72 | 1.51 | 1.83 | 1.71 | 1.37 |
| Off MSB node a3, lowest (V) | 0.89 | 0.81 | 0.75 | 1.01 | 0.81 | 0.74 |
| Tank node, peak (V) | 1.78 | 1.58 | 1.59 | 1.97 | 1.58 | 1.61 |

| Figure (bench vco_startup) | tt | ss_cold |
|---|---|---|
| Tail node at DC (V) | 0.724 | 0.290 |
| Tank common mode at DC (V) | 1.312 | 0.939 |
| Core negative conductance at 2.442 GHz (mS) | 12.6 | 15.0 |
| Tank loss at code 8 (coil, bank, buffer load) (mS) | 3.51 | 3.58 |
| Start-up margin (ratio of the two) | 3.6 | 4.2 |
| Time from 1 mV to 90 percent of the final amplitude (ns) | 4.5 | 3.7 |
| Final amplitude (V) | 0.744 | 0.835 |
| Tail node while oscillating, mean and lowest (V) | 0.93, 0.86 | 0.63, 0.54 |

On this bench the band of the specification (2.400 to 2.4835 GHz) is covered with no gap at every corner and at both crossings. The tightest edges are code 15 at ss_lowrc_cold, 1 MHz under 2.400 GHz, and code 0 at ff_highrc_hot_lv, 137 MHz above 2.4835 GHz. Every pair of adjacent codes overlaps by 17 MHz or more, and the varactor spans at least 1.66 code steps, against the 1.5 LSB of the plan. The highest frequency moves from -3.1 percent (ss_hot) to +2.7 percent (ss_cold) about tt, inside the 10 percent allowed for the tank's spread.

## Problems found and fixed

- The first core (NMOS 40/0.15 um with its body on vss, PMOS 80/0.35 um) left -0.03 V on the tail node at DC at ss_cold, so the stack did not close. The vco_devices table of diode drops showed that only a gate area near the present one reaches 0.3 V. The body tie gives 48 mV of it.
- The larger core compressed the tuning range (2.286 to 2.617 GHz at tt with the first bank). The bank unit, the switches, the varactor and its coupling capacitor were scaled up by 1.22, and the fixed capacitor was cut from 1.5 pF to 0.3 pF.
- With the bank's inverters on vdd, an off node peaked at 2.39 V at ff_cold (vdd + 0.41 V), all of it across the off switch's gate oxide. The divider at 0.7 vdd brings the peak to 1.83 V. The lowest point of an off node is 0.75 V (ss_hot), so the switch stays off and its junctions stay reverse biased.
- Where low passives met ss or tt transistors at -40 C, code 15 at vtune = vdd stayed above 2.400 GHz in the whole IP, because the MIM is least there and the cold varactor inverts least. The bank's unit and switches grew by a quarter, and the PMOS pair went from 480 to 400 um so that the lower code 8 still leaves the tank above 0.5 V at ff, 125 C with high passives.
- The passive copy in vco_startup had no DC path, so its operating point failed and ngspice went on with a transient one, with no error. 10 Mohm to vss on each side fixed it.

## Open problems

- The tank is voltage limited at tt, not current limited. Its amplitude is 0.74 V (0.8 V planned) and its 3rd harmonic is 3.0 percent (about 1.25 percent planned), rising to 4.4 percent at ff_cold. The cause is the same low gate drop that closes the stack. The cross-coupled devices go into triode once the differential swing exceeds their gate drive, which is near 0.45 V for the PMOS at tt. The first core, with the stack open at ss_cold, gave 0.67 V and 0.76 percent at tt. Both numbers feed the buffer's amplitude plan and the harmonic share of the phase-error budget, so you should re-check those before the chain is assembled.
- Because the core's capacitance depends on the amplitude, the code steps are uneven in capacitance. The sensitivity of frequency to tail current was not measured.
- The varactor's oxide sees vdd plus the gate swing, about 2.2 V at ff_cold with vtune at vdd by hand estimate (not simulated). This comes with the arrangement of finding R6 and is not changed here.
- The coil has no temperature coefficient, so the loss at 125 C is optimistic.
- The isolated p-well's junction to its deep n-well is not in the netlist. It adds capacitance on `tail`, which is a common-mode node.

## Not run

The real tail mirror from helquad_bias was not connected. No mismatch samples were run. Of the crossings, only ss_lowrc_cold and ff_highrc_hot_lv were run on vco_tuning. The whole IP's tuning and start-up at every crossing are in doc/crossings.md. The start-up time is the first time the waveform reaches 90 percent of its final amplitude. It is not the method of the project's start-up bench. Phase noise was not estimated.
