# Design notes

These notes keep each design failure met so far with its cause and its fix, and what the whole IP showed at the typical corner. The block notes in doc/notes/ hold the block benches' tables. Every figure here comes from the schematic with estimated wire loads.

## Whole IP at tt

The function bench ran the whole IP at tt, 1.8 V and 27 C, at code 8 and vtune = 0.9 V (`signoff sim signoff/helquad.toml function --corner tt`). The limiter's first-gate amplitude comes from the core's block bench (benches/blocks/core_quad.sp at tt), because the function bench does not probe inside the limiter.

| Node | Seen | Plan |
|---|---|---|
| Tank | 0.730 V peak differential, 3rd harmonic 3.5 % | 0.8 V, 1.25 % |
| Buffer output | 0.323 V peak differential, 3rd harmonic 3.2 % | 0.35 V, 0.5 % added |
| Filter output | 57 mV peak a phase | 80 mV |
| Limiter first gate | 41 mV peak (block bench) | 60 mV |
| Frequency, code 8 and vtune = vdd/2 | 2.427 GHz, read over the last 12 cycles of a 40 ns run | 2.442 GHz |
| Phase error | -0.95 degree | 1.5 degree budget |
| VCO tail cascode, least Vds | 0.78 V | Vdsat + 50 mV |
| VCO tail mirror, least Vds | 0.154 V | Vdsat + 50 mV |
| Supply current (supply bench) | 8.99 mA | 9.7 mA |

The buffer adds almost no 3rd harmonic of its own (0.31 % in its block bench). The 3.3 % at its output is the tank's, because the buffer passes the 3rd harmonic nearly as well as the carrier.

## Failures and fixes

**VCO stack at ss_cold.** The first core (nfet_01v8_lvt 40/0.15 um with its body on vss, pfet_01v8_lvt 80/0.35 um) left -0.03 V for the tail at ss, -40 C and 1.62 V. The gate drops were cut by widening both pairs (375/0.35 and 640/0.35 um) and by tying the NMOS body to its source in an isolated p-well, which gains 48 mV. The tail node now sits at 0.326 V at DC there.

**Tank clipping.** The same small gate drive that closes the stack lets the core devices enter triode once the swing passes about 0.45 V at tt. The tank is voltage limited at 0.69 to 0.73 V with 2.2 to 4.9 % of 3rd harmonic instead of 1.25 %. Through the filter this harmonic costs about 0.6 to 0.95 degree of phase error at tt (quadrature bench), close to its 0.6 degree share. No fix is in yet.

**Tuning range compressed by the larger core.** The large core's capacitance falls as the amplitude falls toward code 15, so the range shrank to 2.286 to 2.617 GHz. The bank unit, the switches, the varactor and its coupling capacitor were scaled by 1.22 and the fixed capacitor was cut from 1.5 to 0.3 pF. The LSB is now 49 fF at tt.

**Off bank node above vdd.** With the bank inverters on vdd an off node peaked at 2.39 V at ff_cold, all of it across the off switch's gate oxide. The inverters now pull up to a divider at 0.7 vdd, which brings the peak to 1.79 V while the node's lowest point (0.80 V at ss_hot) still holds the switch off.

**Tank start in the benches.** The coil is a short at DC, so an .ic that holds the tank nodes far apart drives a large current through it and the transient stalls. The benches hold the nodes only 80 mV apart, which leaves 26 mA in the coil, the peak current of a 0.8 V tank. The first version of the benches also held the common mode at vdd/2 instead of the tank's 1.36 V, and the AC-coupled varactor and buffer gates then drifted for tens of ns. Every bench now reads the common mode from an operating point and writes it into the .ic before the transient.

**Bias settling after the tank starts.** Once the tank swings, the cascode gate of the tail mirror (the iref pin) moves from 0.943 to 0.897 V with a time constant near 8 ns, because the tail's 2nd harmonic couples into that high-impedance node. Amplitude and frequency follow, and the frequency moves by about 40 MHz over 30 ns. The tuning and quadrature benches read frequency only after 30 ns. A quieter cascode gate is left for the next revision.

**Buffer output pole.** The plan's 4 GHz pole assumed a capacitive filter load. With the filter's series RC input there is no dominant pole and the bandwidth is 11 to 20 GHz. Forcing a pole with more capacitance would cost gain and linearity, so none was added.

**Limiter delay mismatch.** A 16-draw run of the core's block bench gave 3.3 to 4.3 ps of edge sigma a chain against the 1.0 ps budget, mostly duty-cycle shift from inverter 2, whose DC gain is far above its gain at 2.44 GHz. The mismatch row reads 1.88 degree of sigma and misses (doc/attempts/phase_error_mismatch.md). AC-coupling inverter 2 with its own self-bias cut the sigma to 1.1 to 1.4 ps in that block run. It changes the limiter's architecture, so it waits for a design review.

**Filter output amplitude.** The limiter's input loads the filter, which gives 49 to 52 mV a phase in the core's block bench and 58 mV in the whole IP, against the planned 80 mV. The limiter reaches the rails at 20 mV at every corner in its block bench, so the swing row has margin.

**Function bench read before the bias settled.** The first function bench ran 24 ns and read the phase over its last 12 cycles. At ss_cold and ss_hot it printed 3.14 and 3.05 degrees, while the quadrature bench, which reads after 28 ns of a 40 ns run, gave at most 1.97 degrees in band. The limiters' self-bias (50 kohm on about 170 fF) and the tail bias were still moving. With 40 ns the function bench reads 1.71 degrees at ss_cold and 1.26 degrees at ss_hot, so every whole-chain deck now runs 40 ns and saves from 26 ns.

**Bench faults.** The supply bench's first measure named v(ip,in), which is no vector in a transient plot, and the bench now measures a difference vector. The limiter_loop bench must open the limiter's loop, so it includes the limiter's schematic itself, because signoff inlines only cells that a deck instantiates.
