# phase_error_mismatch

The specification's limit is a mean plus or minus 3 sigma of the signed phase error within 5 degrees, at tt, untrimmed, with 30 fixed-seed mismatch samples.

## Attempt 1: first cut

The first cut of the whole IP ran the mismatch bench at tt (`signoff sim signoff/helquad.toml mismatch --corner tt`, schematic, 30 samples, a 40 ns run read over its last 12 cycles). The samples spread from -6.33 to 2.66 degrees with a mean of -0.96 and a sigma of 1.89 degree, so the mean minus 3 sigma reads -6.63 degrees and the row is missed. An earlier version of the bench, which read the phase before the bias had settled, gave -6.27 degrees.

The core's block bench, run with 16 mismatch draws at tt, puts the cause in the limiters. Each chain's edges move with a sigma of 3.3 ps (falling) and 4.3 ps (rising), against the 1.0 ps that the plan gives a chain. Almost all of it is duty-cycle shift, because inverter 2 is DC-coupled to the self-biased inverter 1 and its DC gain is far above its gain at 2.44 GHz, so the offset of inverter 2 moves its switching point. The filter and the buffer contribute little (the imbalance sigma is 0.012 dB).

The next attempt is to AC-couple inverter 2 through about 45 fF with its own 50 kohm self-bias. The block bench gave 1.1 to 1.4 ps a chain with that change, which should bring the sigma near 0.6 degree. The change alters the limiter's architecture, so it needs the design review first.

## Attempt 2: AC-coupled inverter 2, revised benches

Inverter 2 of each limiter is now AC-coupled through its own 8.2 um MIM and self-biased through its own 50 kohm of res_high_po, and inverter 3 has grown from a half unit to one unit, so the first DC-coupled interface (inverter 2 into inverter 3) has the device sizes of the first cut's (inverter 1 into inverter 2). The whole-chain benches now start the tank with a charge kick after a balanced operating point and read the last 10 cycles of a 34 ns run.

The mismatch bench at tt on the schematic (`signoff sim signoff/helquad.toml mismatch --corner tt`, 30 samples, before the MIM grew from 8.0 to 8.2 um and with a 20 ns run) gave a sigma of 0.692 degree and a mean minus 3 sigma of -3.10 degrees, so the row is met with 1.9 degrees to spare. With the drawn core extracted (final drawing of the limiters), the 8.2 um MIM and the 34 ns run, the same row in the CI run of 2026-12-24 (`signoff run signoff/helquad.toml`, 30 samples at tt) reads a mean of -0.36 degree, a sigma of 0.68 degree and a mean -/+ 3 sigma of -2.38 and +1.67 degrees, so the row is met on the extracted core with 2.6 degrees to spare. An earlier drawing of the limiters, with about 15 fF on each gate behind a coupling MIM, gave -4.17 degrees there.

### Reconciliation of chain delay with the whole IP

With the four chains independent, the phase error moves by 360 f times the difference of the I and Q differential crossings. Each differential crossing is the mean of one chain's rising edge and another's falling edge, so the phase sigma is 360 f times the sigma of a single edge, or 0.879 degree a ps at 2.442 GHz.

The core's block bench (benches/blocks/core_edges.sp, 30 samples at tt under signoff, filter driven through 300 ohm a side) gives a single-edge sigma of 0.77 ps a chain with the revised limiter (0.59 to 0.90 ps by chain and edge). That predicts 0.68 degree, against 0.692 degree in the whole IP.

The first cut's 3.3 to 4.3 ps a chain, which predicted 3.4 degrees against the 1.89 degrees seen, came from a 16-draw scratch run outside signoff and was not reproduced. The same block bench under signoff with the first cut's limiter gives 0.77 to 0.91 ps, almost the same as the revised limiter. The whole-IP figure of the first cut was not reproduced with the revised benches either. These runs were made at tt on the schematic, 30 samples each:

| Cells | Bench | Sigma (deg) | Mean - 3 sigma (deg) | Supply current (mA) |
|---|---|---|---|---|
| First cut, every block | first cut's mismatch bench | 1.89 | -6.63 | 8.59 to 9.22 |
| First cut, every block | revised mismatch bench | 0.554 | -2.43 | 9.17 to 9.82 |
| First cut's limiter, revised bias | revised mismatch bench | 0.698 | -3.06 | 9.29 to 10.07 |

The samples of the first two rows use the same seeds and cells, but their phase errors do not correlate (sample 7 reads -6.33 and -0.14 degree), and their supply currents differ by 0.6 mA. The two benches differ only in how the run starts and where it is read. The first cut's bench solved an operating point, wrote the tank common mode into an .ic, reset the circuit and read 28 to 40 ns, while the revised bench kicks the tank with charge after the transient's own operating point and reads 29 to 34 ns. Which step of the first sequence gives the uncorrelated samples was not isolated, so the first cut's 1.89 degrees is taken as a fault of its bench, not of the limiter. The AC-coupled inverter 2 is kept all the same, because an offset at the first DC-coupled interface now moves the edges by 0.06 to 0.20 ps a mV (limiter_drive, four corners), against 0.30 to 1.01 ps a mV at the first cut's interface.
