# CPU budget

CI keeps to 30 minutes of wall time on 8 cores and 150 CPU-minutes, so that 2 cores finish within 75 minutes. Every ngspice run uses one thread, and signoff runs the corners and samples in parallel.

The table was measured in the CI run of commit 8f9d05e on 2026-12-24 (`.ci/run` in a fresh clone, 8 cores, empty HOME), from the first and last time stamps of the files in each run folder of both sign-off configurations. Each time is the wall time of one single-threaded run while up to seven others ran beside it, so it is close to its CPU time. Nothing else ran on the machine. The whole run took 19.3 minutes of wall time and 121.5 CPU-minutes (user time of .ci/run and everything it started, from /usr/bin/time).

| Bench | Runs in CI | Seconds a run | Seconds in all |
|---|---|---|---|
| function | 4 corners | 49 to 50 | 198 |
| supply | tt | 60 | 60 |
| mismatch | 30 samples at tt | 55 to 77 | 1906 |
| tuning | 4 corners, 32 transients each | 336 to 370 | 1391 |
| quadrature | 4 corners, a trim search on the oscillator and buffer and three whole-IP transients each | 221 to 261 | 958 |
| startup | ss_cold, and ff_cold at 125 C and 1.62 V | 141 to 185 | 326 |
| powerup | 4 corners | 169 to 279 | 886 |
| limiter_loop | 4 corners | under 1 | 1 |
| model | 4 corners: part values, limiter and source tables, 3 oscillator runs, 27 limiter runs and 3 whole-IP runs each | 314 to 327 | 1279 |
| phase_noise | tt | 3 | 3 |
| core_alone (helquad_core) | 4 corners | 32 to 36 | 134 |

The planted faults (66 s for the two of helquad), DRC, LVS, extraction and the project's tests are not in the table and take about two minutes together. The times stamped in the run folders add up to about 119 minutes, which matches the 121.5 CPU-minutes measured, inside the 150 CPU-minutes that CI keeps to. On 2 cores the same work comes to about 61 minutes, inside the 120 minutes that CI must stay within there. The longest single run, powerup at one corner (under 5 minutes), sets no limit on 2 cores.

The same design ran 15.1 minutes of wall time and 92.9 CPU-minutes in the CI run of commit f95c2fa on another machine of the same kind (8 cores), with every bench about a quarter faster (mismatch 35 to 51 s a sample, tuning 283 to 356 s, model 219 to 246 s a corner). The two runs gave the same specification table, so the difference is the machine. The CI run of commit 29220ca (the same design, with this table's plots and text) on the same machine as the table's run took 21.8 minutes of wall time and 141 CPU-minutes, with every bench 15 to 25 percent slower than in the table and the same specification table. The same work thus took 93 to 141 CPU-minutes on machines of this kind, so the budget of 150 CPU-minutes has less than 10 percent to spare on a slow machine, and a new bench must be paid for by a shorter one. On 2 cores the slowest run would come to about 71 minutes, still inside the 120 minutes that CI must stay within there. Against the run of commit 4b69fca (16.0 minutes, 101.5 CPU-minutes) the redrawn core adds no bench and no run.

## The crossing configuration

signoff/helquad_crossings.toml adds one run of the tuning bench, at ss_lowrc_cold, which is one fifth of the tuning bench's share: about 6 CPU-minutes on the table's machine, so about 127 CPU-minutes in all, and about 148 on the slowest machine above. A second crossing (ff_highrc_hot_lv) would have taken the slowest machine past 150, so it runs in `make crossings` alone.

The CI run of commit ccfbf9f on 2026-12-25 (`.ci/run` in a fresh clone, 8 cores, empty HOME, nothing else running) took 31.8 minutes of wall time and 158 CPU-minutes, with every bench 1.1 to 1.5 times slower than in the table: function 75 to 77 s a corner, mismatch 67 to 84 s a sample, tuning 449 to 485 s, model 371 to 407 s, and 463 s for the crossing's tuning run, 5.0 percent of the run folders' 155 minutes. That run is over the 150 CPU-minutes and just over the 30-minute aim, and on 2 cores the same work comes to about 80 minutes. The CI run of commit 78d3b9b, the same design, took 44.3 minutes of wall time and 224 CPU-minutes on a machine of the same kind that ran every bench 1.6 to 2.4 times slower than the table's run (tuning 626 to 661 s, 652 s for the crossing's tuning run). The design of commit 9e27127, before the band's bottom was mended, ran its tuning bench in 655 to 699 s a corner on that machine (seven corners at once, scratch runs), so the bench itself costs what it did and the machine sets the difference. On that machine 2 cores would need about 112 minutes, inside the 120 minutes that CI must stay within but not by much.
