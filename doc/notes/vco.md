# VCO, capacitor bank and coil

## Design

The oscillator is a complementary cross-coupled pair on the lumped coil (helquad_coil, 2.0 nH in series with 3.07 ohm, so Q = 10 at 2.442 GHz, plus 10 fF of estimated wire load on each lead). The NMOS pair (nfet_01v8_lvt, 375/0.35 um, 75 fingers) has its sources on `tail`, and the PMOS pair (pfet_01v8_lvt, 480/0.35 um, 96 fingers) has its sources on vdd. The tail current of 2.0 mA comes from helquad_bias. The NMOS pair sits in an isolated p-well with its body tied to `tail`.

The core devices are large because the stack must close at ss, -40 C and 1.62 V (Design review of the plan, finding R8). There the gate drop at 1 mA is 0.65 V for the NMOS (0.70 V with the body on vss) and about 0.66 V for the PMOS, which leaves 0.304 V on the tail node at DC. The PMOS pair was first 640/0.35 um, but at ff, 125 C and 1.62 V its small drop set the tank's common mode only 0.22 V below vdd and held the tank at 0.45 to 0.48 V, under the 0.5 V that the startup measurement needs. At 480 um the tank reaches 0.51 to 0.54 V at those crossings, and the tail node at ss_cold loses 22 mV. A narrower pair would lift the band further, and the lowest frequency at ff_cold is already 2.376 GHz against the 2.400 GHz it must reach. nfet_01v8_lvt has a lower threshold at 0.35 um than at 0.15 um, so the longer device gives the same drop with less gate area. The core adds about 1 pF to the tank, and a small fixed MIM pair (8.0 x 8.0 um, plates reversed for symmetry) sets code 0 to about 2.74 GHz at tt.

The varactor is a pfet_01v8 pair (98/0.5 um, 20 fingers) with source and drain on vtune and the well on vdd. Each gate is coupled to its tank side through a 1.1 pF cap_mim_m3_1 (about three times the varactor's largest capacitance) and held at vss through 50 kohm of res_high_po (Design review of the plan, finding R6). Seen from one tank side, the branch moves from 64 fF to 290 fF as vtune goes from 0 V to 1.8 V at tt, with most of the change between 0.6 V and 1.2 V.

The bank (helquad_capbank) has four binary bits. A bit is a string of unit MIM capacitors (7.2 x 7.2 um, 108 fF) from tank_p to node a, an nfet_01v8 switch from a to b with its gate on the trim pin, and the same string from b to tank_n. The MSB has 8 units a side and a 160 um switch, and the smaller bits scale down from there. The switches give a Q of about 30 at tt. One static inverter a bit drives the 50 kohm res_high_po bias resistors on a and b, so an on bit holds its nodes at vss and an off bit holds them at the inverter's high level (Design review of the plan, finding R7). The inverters pull up to a divider at 0.7 vdd (9 uA), which keeps the switch oxide below 1.8 V at ff_cold. The small-signal LSB is 49 fF differential at tt and 57 fF at ss_cold. It was raised from 42 fF because the core's capacitance falls as the amplitude falls toward code 15. That compresses the tuning range, and the larger LSB wins it back.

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

Every figure below comes from the schematic with the earlier 640/0.35 um PMOS pair, which ran about 70 MHz lower. The whole-IP tuning figures with the present pair are in the README. Frequencies are in GHz, and the amplitude is the peak differential tank voltage at code 8 and vtune = vdd/2.

| Figure (bench vco_tuning) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Code 0, vtune 0 V (highest) | 2.651 | 2.774 | 2.547 | 2.714 |
| Code 0, vtune vdd | 2.583 | 2.697 | 2.486 | 2.643 |
| Code 8, vtune 0 V | 2.448 | 2.514 | 2.343 | 2.521 |
| Code 8, vtune vdd/2 | 2.439 | 2.513 | 2.328 | 2.515 |
| Code 8, vtune vdd | 2.392 | 2.453 | 2.293 | 2.463 |
| Code 15, vtune 0 V | 2.296 | 2.322 | 2.188 | 2.378 |
| Code 15, vtune vdd (lowest) | 2.248 | 2.271 | 2.144 | 2.329 |
| Overlap, codes 0 and 1 (MHz) | 40.2 | 41.6 | 34.2 | 44.0 |
| Overlap, codes 7 and 8 (MHz) | 33.5 | 33.2 | 27.6 | 38.0 |
| Overlap, codes 14 and 15 (MHz) | 27.8 | 26.4 | 23.1 | 31.1 |
| Smallest overlap, all 15 pairs (MHz) | 27.8 | 26.4 | 23.1 | 31.1 |
| Smallest varactor span (code steps) | 2.36 | 2.04 | 2.09 | 2.61 |
| Amplitude (V) | 0.693 | 0.796 | 0.609 | 0.729 |
| 3rd harmonic (percent of fundamental) | 3.5 | 2.8 | 2.2 | 4.9 |
| Tail node, mean while oscillating (V) | 0.982 | 0.675 | 0.820 | 1.166 |
| Off MSB node a3, peak (V) | 1.65 | 1.69 | 1.47 | 1.79 |
| Off MSB node a3, lowest (V) | 0.94 | 0.86 | 0.80 | 1.07 |
| Tank node, peak (V) | 1.78 | 1.58 | 1.60 | 1.97 |

| Figure (bench vco_startup) | tt | ss_cold |
|---|---|---|
| Tail node at DC (V) | 0.768 | 0.326 |
| Tank common mode at DC (V) | 1.357 | 0.976 |
| Core negative conductance at 2.442 GHz (mS) | 13.2 | 15.6 |
| Tank loss at code 8 (coil, bank, buffer load) (mS) | 3.46 | 3.53 |
| Start-up margin (ratio of the two) | 3.8 | 4.4 |
| Time from 1 mV to 90 percent of the final amplitude (ns) | 4.1 | 3.7 |
| Final amplitude (V) | 0.693 | 0.798 |
| Tail node while oscillating, mean and lowest (V) | 0.98, 0.91 | 0.68, 0.58 |

The band of the specification (2.400 to 2.4835 GHz) is covered with no gap at every corner. The tightest edge is code 0 at ss_hot, 64 MHz above 2.4835 GHz. Every pair of adjacent codes overlaps by 23 MHz or more, and the varactor spans at least 2.0 code steps at ss_cold, against the 1.5 LSB of the plan. The highest frequency moves from -3.9 percent (ss_hot) to +4.6 percent (ss_cold) about tt, inside the 10 percent allowed for the tank's spread.

## Problems found and fixed

- The first core (NMOS 40/0.15 um with its body on vss, PMOS 80/0.35 um) left -0.03 V on the tail node at DC at ss_cold, so the stack did not close. The vco_devices table of diode drops showed that only a gate area near the present one reaches 0.3 V. The body tie gives 48 mV of it.
- The larger core compressed the tuning range (2.286 to 2.617 GHz at tt with the first bank). The bank unit, the switches, the varactor and its coupling capacitor were scaled up by 1.22, and the fixed capacitor was cut from 1.5 pF to 0.3 pF.
- With the bank's inverters on vdd, an off node peaked at 2.39 V at ff_cold (vdd + 0.41 V), all of it across the off switch's gate oxide. The divider at 0.7 vdd brings the peak to 1.79 V. The lowest point of an off node is 0.80 V (ss_hot), so the switch stays off and its junctions stay reverse biased.
- The passive copy in vco_startup had no DC path, so its operating point failed and ngspice went on with a transient one, with no error. 10 Mohm to vss on each side fixed it.

## Open problems

- The tank is voltage limited at tt, not current limited. Its amplitude is 0.69 V (0.8 V planned) and its 3rd harmonic is 3.5 percent (about 1.25 percent planned), rising to 4.9 percent at ff_cold. The cause is the same low gate drop that closes the stack. The cross-coupled devices go into triode once the differential swing exceeds their gate drive, which is near 0.45 V for the PMOS at tt. The first core, with the stack open at ss_cold, gave 0.67 V and 0.76 percent at tt. Both numbers feed the buffer's amplitude plan and the harmonic share of the phase-error budget, so you should re-check those before the chain is assembled.
- Because the core's capacitance depends on the amplitude, the code steps are uneven in capacitance. The sensitivity of frequency to tail current was not measured.
- The varactor's oxide sees vdd plus the gate swing, about 2.2 V at ff_cold with vtune at vdd by hand estimate (not simulated). This comes with the arrangement of finding R6 and is not changed here.
- The coil has no temperature coefficient, so the loss at 125 C is optimistic.
- The isolated p-well's junction to its deep n-well is not in the netlist. It adds capacitance on `tail`, which is a common-mode node.

## Not run

The real tail mirror from helquad_bias was not connected. No mismatch samples were run. Supplies and temperatures other than the four corners were not run, and neither were the crossings (fast and hot at low supply, passives against transistors). The start-up time is the first time the waveform reaches 90 percent of its final amplitude. It is not the method of the project's start-up bench. Phase noise was not estimated.
