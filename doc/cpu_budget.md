# CPU budget

The budget for the whole of CI is 120 CPU-minutes, which is 15 minutes on 8 cores and an hour on 2, and CI aims at 20 minutes of wall time on 8 cores. Every ngspice run uses one thread, and signoff runs the corners and samples in parallel.

The table was measured in the CI run of 2026-12-24 (`.ci/run` in a fresh clone, 8 cores, empty HOME), from the time stamps of each run folder of both sign-off configurations. Each time is the wall time of one single-threaded run while up to seven others ran beside it, so it is close to its CPU time. Every whole-chain bench simulates helquad_core from its extracted layout.

| Bench | Runs in CI | Seconds a run | CPU seconds |
|---|---|---|---|
| function | 4 corners | 57 to 60 | 234 |
| supply | tt | 51 | 51 |
| mismatch | 30 samples at tt | 50 to 58 | 1585 |
| tuning | 4 corners, 32 transients each | 342 to 384 | 1434 |
| quadrature | 4 corners, a trim search and three final transients each | 549 to 749 | 2704 |
| startup | ss_cold, and ff_cold at 125 C and 1.62 V | 112 to 156 | 268 |
| powerup | 4 corners | 138 to 228 | 712 |
| limiter_loop | 4 corners | 0.3 | 1 |
| planted circuit fault | function_typical at tt | 52 | 52 |
| core_alone (helquad_core) | 4 corners | 25 to 26 | 103 |
| DRC, LVS, extraction and layout fault (helquad_core) | once | 8 | 8 |
| Total | | | 7152 (119 minutes) |

The whole of CI took 17.6 minutes of wall time on 8 cores, with 119 CPU-minutes. On 2 cores the same work needs about an hour, and the longest single run (quadrature at one corner, 12.5 minutes) sets no limit there.

A whole-chain transient of 34 ns at a 1 ps step takes about 55 s at one thread with the extracted core, against about 12 s for 20 ns on the schematic. The split of that difference between the longer run and the extracted core was not measured. The quadrature bench is the largest share, because its search reads frequency from 26 ns so that the final run lands within 2 MHz of each target.

Adding the model bench and the phase-noise bench will add to this.
