Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan.
They worked concrete cases through it and reported faults that they could show. The table keeps each
finding, its severity, the fix taken and the bench or test that covers it. A finding marked *open* has
no covering run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A hard-switched buffer sends 3rd and 5th harmonics through the filter in the wrong sequence,
       which moves the zero crossings by several degrees while a fundamental-only model reads 0.
     - Blocks
     - Linear buffer with source degeneration and an output pole near 4 GHz, 0.5 % or less of added
       3rd harmonic. Imbalance is taken from DFT fundamentals.
     - function and quadrature benches (buffer_hd3_pct is printed by function); tests of a known
       3rd harmonic in tests/test_measure.py. The model's harmonics are *open* until the model exists.
   * - R2
     - With the filter driven on all four inputs, its image becomes 2.2 degrees of phase error at
       every frequency and the mismatch row fails.
     - Blocks
     - The 90 and 270 degree inputs sit on the quiet node ppf_ref. The image then shows as about
       0.35 dB of imbalance.
     - quadrature bench (imbalance), mismatch bench
   * - R3
     - The limiter was planned for 150 to 250 mV, but a linear buffer and the loaded filter give
       30 to 60 mV at its first gate.
     - Risk
     - Amplitude plan derived stage by stage. Limiter sized for 40 mV at its first gate with 6 dB to
       spare.
     - limiter block bench at 40 mV (benches/blocks), output_swing row
   * - R4
     - The mismatch budget ignored the sampling spread of 30 samples and the mean, and narrow
       resistors with their heads gave too much sigma R.
     - Risk
     - True sigma held to 1.0 degree and mean to 1.0 degree. Filter resistors at w = 2.85 um.
     - mismatch row. The 30-sample run at ss_cold is *open*.
   * - R5
     - A model with one R and one C a stage misses 0.1 to 0.34 degree from unmatched coupling in the
       drawn filter.
     - Risk
     - The model reads all eight R, eight C and the extracted net capacitances. The layout shields
       the output routes.
     - *open* (model and layout not built)
   * - R6
     - A varactor with its gate at the tank common mode inverts only when vtune is above vdd, so
       the tuning pin moves a small part of the span.
     - Blocks
     - Varactor gates AC-coupled and biased to vss through res_high_po.
     - tuning bench
   * - R7
     - With only a pull-up on the bank's switch nodes an on bit has Vgs = 0 and never turns on.
     - Blocks
     - One static inverter a bit drives the switch nodes' bias resistors low for an on bit.
     - tuning bench (f_low_ghz needs code 15)
   * - R8
     - At ss, -40 C and 1.62 V the lvt thresholds leave about 0.25 V for the cascode tail, which
       drops into triode.
     - Risk
     - Stack budgeted from the kit's thresholds at that corner. The tail node voltage is printed.
     - startup row, function_corners row (tail_vds_min_v printed by function and startup)
   * - R9
     - The startup measurement passed a dead tank and a slow start cut off by a short window.
     - Risk
     - At least 300 ns, final envelope as the mean of the last 20 ns, no figure unless it is 0.5 V
       or more and steady within 2 %, last upward 90 % crossing.
     - startup row; tests of growing, decaying, dead, short and cut-off traces
   * - R10
     - At 90 s a full-chain run the benches needed 5 to 10 CPU-hours.
     - Blocks
     - 120 CPU-minute budget, command benches loop in one ngspice session, benches start the tank
       near full amplitude.
     - doc/cpu_budget.md and the CI run's time
   * - R11
     - Breaking the limiter loop at its feedback resistor removes the input's only DC path, so the
       inverter sits at a rail and the loop has no crossover.
     - Risk
     - The loop is broken with a DC-closed, AC-open probe. No figure is printed without a crossover.
     - limiter_loop row
   * - S1
     - Phase error and imbalance are signed, and the rows hold only a maximum. Q lagging I by 84
       degrees reads -6 degrees and passes, and an I 2 dB below Q reads -2 dB and passes.
     - Blocks
     - function, quadrature and model print magnitudes, taken before the worst is picked. Phase
       error is wrapped to +/-180 degrees first, so Q leading I reads 180. Only the mismatch figure
       stays signed.
     - tests/test_measure.py (signed errors, Q leading, worst of both orders)
