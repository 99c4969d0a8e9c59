# phase_error_mismatch

The specification's limit is a mean plus or minus 3 sigma of the signed phase error within 5 degrees, at tt, untrimmed, with 30 fixed-seed mismatch samples.

## Attempt 1: first cut

The first cut of the whole IP ran the mismatch bench at tt (`signoff sim signoff/helquad.toml mismatch --corner tt`, schematic, 30 samples, a 40 ns run read over its last 12 cycles). The samples spread from -6.33 to 2.66 degrees with a mean of -0.96 and a sigma of 1.89 degree, so the mean minus 3 sigma reads -6.63 degrees and the row is missed. An earlier version of the bench, which read the phase before the bias had settled, gave -6.27 degrees.

The core's block bench, run with 16 mismatch draws at tt, puts the cause in the limiters. Each chain's edges move with a sigma of 3.3 ps (falling) and 4.3 ps (rising), against the 1.0 ps that the plan gives a chain. Almost all of it is duty-cycle shift, because inverter 2 is DC-coupled to the self-biased inverter 1 and its DC gain is far above its gain at 2.44 GHz, so the offset of inverter 2 moves its switching point. The filter and the buffer contribute little (the imbalance sigma is 0.012 dB).

The next attempt is to AC-couple inverter 2 through about 45 fF with its own 50 kohm self-bias. The block bench gave 1.1 to 1.4 ps a chain with that change, which should bring the sigma near 0.6 degree. The change alters the limiter's architecture, so it needs the design review first.
