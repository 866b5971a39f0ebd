# CI budget

CI runs on two cores at least, and `.ci/run` stops with a failure after one hour. The sign-off dominates it: every comparator bench runs at three corners, the offset bench at 30 mismatch samples a corner, and the planted fault repeats the offset row.

## CPU of one run

Each figure is the user CPU of one `ngspice -b run.sp` on the deck that `signoff run` left in `build/signoff/phase_frontend/spec/BENCH/tt` (extracted netlist, commit 38f2444), timed with `/usr/bin/time` on this machine (8 cores, four runs at once). Loading the kit's models takes well under a second of it: the `preamp` run, which is one AC analysis, takes 0.7 s in all.

| Bench | Transients | CPU of one run (s) | Runs | CPU in all (s) |
|---|---|---|---|---|
| `offset` | 10 of 333 ns | 8.4 | 90 | 756 |
| `decision` | 12 of 333 ns | 10.3 | 3 | 31 |
| `wakeup` | 12 of 500 ns | 13.6 | 3 | 41 |
| `preamp` | AC only | 0.7 | 3 | 2 |
| fault `input_pair_minimum` (offset row) | 10 of 333 ns | about 8 | 90 | about 750 |
| Sum | | | 279 | about 1580 |

That is about 13 minutes of simulation on two cores. The search steps run with a time step of 0.25 ns and the timed decisions with 0.1 ns. At 1 ns the offset of one sample moved from -0.08 mV to -4.9 mV, while 0.2, 0.3 and 0.5 ns agreed with 0.05 ns within 1 uV.

## Whole CI run

`.ci/run` on a clean clone at commit 38f2444, with an empty HOME, took 217 s on this 8-core machine, including both venvs (created and filled from PyPI), the netlist, the layout, the unit tests and the whole sign-off (90 s for the specification and 71 s for the fault). On two cores the simulations alone come to about 13 minutes, so the run stays well inside the hour.
