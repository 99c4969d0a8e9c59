# CPU budget

The plan budgets 120 CPU-minutes for the whole of CI, which is 15 minutes on 8 cores and an hour on 2, and CI aims at 30 minutes of wall time on 8 cores. Every ngspice run uses one thread, and signoff runs the corners and samples in parallel.

The table was measured in the CI run of commit d90f403 on 2026-12-24 (`.ci/run` in a fresh clone, 8 cores, empty HOME), from the time stamps of each run folder of both sign-off configurations. Two other single-threaded simulations ran on the same machine during most of that run, so ten runs shared eight cores and each time is the wall time of a run slowed by sharing, above its CPU time. The whole run took 28.6 minutes of wall time and 171 CPU-minutes (user time of .ci/run and everything it started).

| Bench | Runs in CI | Seconds a run | Seconds in all |
|---|---|---|---|
| function | 4 corners | 98 to 109 | 417 |
| supply | tt | 64 | 64 |
| mismatch | 30 samples at tt | 57 to 99 | 2113 |
| tuning | 4 corners, 32 transients each | 572 to 615 | 2353 |
| quadrature | 4 corners, a trim search and three final transients each | 832 to 1087 | 3956 |
| startup | ss_cold, and ff_cold at 125 C and 1.62 V | 158 to 199 | 356 |
| powerup | 4 corners | 191 to 316 | 953 |
| limiter_loop | 4 corners | under 1 | 1 |
| model | 4 corners: part values, limiter and source tables, 3 oscillator runs, 27 limiter runs and 3 whole-IP runs each | 347 to 355 | 1398 |
| phase_noise | tt | 2 | 2 |
| planted circuit faults | function_typical at tt, twice, one after `make layout` | | 60 |
| core_alone (helquad_core) | 4 corners | | 34 |
| DRC, LVS, extraction and layout fault (helquad_core) | once | | 9 |

The previous CI run, with nothing else on the machine and without the model and phase_noise benches, used 114 CPU-minutes, with a whole-chain transient of 34 ns at a 1 ps step taking about 55 s. The model bench adds about 6 CPU-minutes a corner, so CI now needs about 140 CPU-minutes when it has the machine to itself. That is over the plan's 120 CPU-minutes. On 2 cores it comes to about 70 to 86 minutes, inside the 120 minutes that CI must stay within there, and the longest single run (quadrature at one corner, about 12 to 18 minutes) sets no limit.

The model bench's share is mostly the three whole-IP transients (about 55 s each) and the 27 limiter transients (about 5 s each). Simulating the 27 limiter cases in one transient took more than 7 minutes, because every limiter's edges held the time step down, so each case is its own short run in one ngspice session.
