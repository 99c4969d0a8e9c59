# CPU budget

CI keeps to 30 minutes of wall time on 8 cores and 150 CPU-minutes, so that 2 cores finish within 75 minutes. Every ngspice run uses one thread, and signoff runs the corners and samples in parallel.

The table was measured in the CI run of commit 4b69fca on 2026-12-24 (`.ci/run` in a fresh clone, 8 cores, empty HOME), from the time stamps of each run folder of both sign-off configurations. For its first five minutes a corner-crossing record (two single-threaded simulations) shared the machine. Each time is the wall time of one single-threaded run while up to seven others ran beside it, so it is close to its CPU time. The whole run took 16.0 minutes of wall time and 101.5 CPU-minutes (user time of .ci/run and everything it started, from /usr/bin/time).

| Bench | Runs in CI | Seconds a run | Seconds in all |
|---|---|---|---|
| function | 4 corners | 56 to 58 | 230 |
| supply | tt | 50 | 50 |
| mismatch | 30 samples at tt | 45 to 61 | 1556 |
| tuning | 4 corners, 32 transients each | 293 to 307 | 1196 |
| quadrature | 4 corners, a trim search on the oscillator and buffer and three whole-IP transients each | 183 to 221 | 809 |
| startup | ss_cold, and ff_cold at 125 C and 1.62 V | 125 to 158 | 283 |
| powerup | 4 corners | 135 to 253 | 739 |
| limiter_loop | 4 corners | under 1 | 1 |
| model | 4 corners: part values, limiter and source tables, 3 oscillator runs, 27 limiter runs and 3 whole-IP runs each | 263 to 265 | 1056 |
| phase_noise | tt | 2 | 2 |
| core_alone (helquad_core) | 4 corners | 26 to 28 | 110 |

The planted faults, DRC, LVS, extraction and the project's tests are not in the table and take about two minutes together. The times stamped in the run folders add up to about 100 minutes, which matches the 101.5 CPU-minutes measured, inside the 150 CPU-minutes that CI keeps to. On 2 cores the same work comes to about 51 minutes, inside the 120 minutes that CI must stay within there. The longest single run, powerup at one corner (about 4 minutes), sets no limit on 2 cores.

The quadrature bench took 609 to 829 s a corner while its trim search ran the whole IP. The search now runs the oscillator and buffer, with the buffer driving the filter's schematic, and only the three final runs are the whole IP. Its figures were unchanged at the four corners when the search moved (same codes, tuning voltages within 0.5 mV, phase error within 0.0001 degree).

The model bench's share is mostly its three whole-IP transients (about 55 s each) and its 27 limiter transients (about 5 s each). Simulating the 27 limiter cases in one transient took more than 7 minutes, because every limiter's edges held the time step down, so each case is its own short run in one ngspice session.
