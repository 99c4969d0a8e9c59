# CPU budget

The budget for the whole of CI is 120 CPU-minutes, which is 15 minutes on 8 cores and an hour on 2. Every ngspice run uses one thread, and signoff runs the corners and samples in parallel.

The table was measured in one `signoff run signoff/helquad.toml` of the schematic on 8 cores, from the time stamps of each run folder. Each time is the wall time of one single-threaded run while seven others ran beside it, so it is close to its CPU time.

| Bench | Runs in CI | Seconds a run | CPU seconds |
|---|---|---|---|
| function | 4 corners | 25 to 27 | 106 |
| supply | tt | 21 | 21 |
| mismatch | 30 samples at tt | 21 to 27 | 713 |
| tuning | 4 corners, 32 transients each | 336 to 391 | 1415 |
| quadrature | 4 corners, 20 to 24 transients each | 257 to 371 | 1206 |
| startup | ss_cold | 67 | 67 |
| powerup | 4 corners | 53 to 105 | 317 |
| limiter_loop | 4 corners | 0.3 | 1 |
| planted fault | function_typical at tt | 25 | 25 |
| Total | | | 3871 (65 minutes) |

The run took 9.4 minutes of wall time on 8 cores. On 2 cores the same work needs about 33 minutes, and the longest single run (tuning at ff_cold, 6.5 minutes) sets no limit there.

A whole-chain transient of 40 ns at a 1 ps step takes 20 s at one thread with no other load (function at ss_cold), against the 60 s allowed. The tuning and quadrature benches load the circuit once and run every transient in one ngspice session, so each run after the first costs only its transient. Their transients take a 2 ps step over 40 ns and keep only the last 11 ns, because the bias settles for about 30 ns after the tank starts.

Adding the model bench, the phase-noise bench and the extracted core will add to this. The tuning bench is the largest share and is the first place to save, for example with fewer settling ns once the tail bias is quieter.
