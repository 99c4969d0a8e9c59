# CPU budget

The plan budgets 120 CPU-minutes for the whole of CI, which is 15 minutes on 8 cores and an hour on 2, and CI aims at 30 minutes of wall time on 8 cores. Every ngspice run uses one thread, and signoff runs the corners and samples in parallel.

The table was measured in the CI run of commit bd78fb2 on 2026-12-24 (`.ci/run` in a fresh clone, 8 cores, empty HOME, nothing else running), from the time stamps of each run folder of both sign-off configurations. Each time is the wall time of one single-threaded run while up to seven others ran beside it, so it is close to its CPU time. The whole run took 22.6 minutes of wall time and 153 CPU-minutes (user time of .ci/run and everything it started).

| Bench | Runs in CI | Seconds a run | Seconds in all |
|---|---|---|---|
| function | 4 corners | 62 to 69 | 264 |
| supply | tt | 52 | 52 |
| mismatch | 30 samples at tt | 53 to 68 | 1739 |
| tuning | 4 corners, 32 transients each | 400 to 439 | 1666 |
| quadrature | 4 corners, a trim search and three final transients each | 609 to 829 | 2996 |
| startup | ss_cold, and ff_cold at 125 C and 1.62 V | 132 to 171 | 304 |
| powerup | 4 corners | 147 to 253 | 771 |
| limiter_loop | 4 corners | under 1 | 1 |
| model | 4 corners: part values, limiter and source tables, 3 oscillator runs, 27 limiter runs and 3 whole-IP runs each | 289 to 297 | 1170 |
| phase_noise | tt | 2 | 2 |
| planted circuit faults | function_typical at tt, twice, one after `make layout` | | 60 |
| core_alone (helquad_core) | 4 corners | | 31 |
| DRC, LVS, extraction and layout fault (helquad_core) | once | | 10 |

The times stamped in the run folders add up to about 150 minutes, which matches the 153 CPU-minutes measured. That is over the plan's 120 CPU-minutes, by the model bench's 20 minutes and by longer whole-chain runs than the plan assumed. On 2 cores the same work comes to about 77 minutes, inside the 120 minutes that CI must stay within there. The longest single run, quadrature at one corner (about 14 minutes), sets no limit on 2 cores.

The model bench's share is mostly its three whole-IP transients (about 55 s each) and its 27 limiter transients (about 5 s each). Simulating the 27 limiter cases in one transient took more than 7 minutes, because every limiter's edges held the time step down, so each case is its own short run in one ngspice session.

The CI run of commit d90f403, which the README's results come from, took 28.6 minutes and 171 CPU-minutes, because two other single-threaded simulations shared the machine during most of it. Its figures are the same as those of the run above, value for value.
